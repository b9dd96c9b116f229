# Aitenna core layout

# unit counts
set cg_units 8
set cs_units 30
set casc_units 10
set rcg_units 5
set rcs_units 21
set sink_units 6
set buffer_sink_units 4
set cc_plates 6

# unit geometry in um
set unit_w 4.0
set unit_l 0.15
set unit_nf 4
set unit_pitch 2.6
set load_l 10.0
set res_pitch 3.33
set sink_w 5.0
set sink_l 0.5
set sink_nf 8
set sink_res_l 8.88
set sink_pitch 8.6
set follower_w 5.0
set follower_l 0.15
set follower_nf 40
set bsink_w 5.0
set bsink_l 0.25
set bsink_nf 16
set bsink_pitch 9.6
set cc_side 30.0
set cc_columns 2
set rb_l 28.0
set pad_side 6.0

# floorplan in um
set row_x0 14.0
set bus_gap 0.4
set gate_bus 0.8
set wide_bus 2.0
set supply_bus 4.0

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag aitenna_core.gds] {file delete $old}
cellname rename (UNNAMED) aitenna_core
drc off

# paint a rectangle given in um on the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} {set $v [format %.3f [expr {round([set $v] / 0.005) * 0.005}]]}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via2 from a riser onto an m3 bus, inside the y range given
proc via2 {x y0 y1 {half 0.14}} {
    rect via2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# m3 to m4 via array with its landing pads
proc via3 {x0 y0 x1 y1} {
    rect m3 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect m4 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect via3 $x0 $y0 $x1 $y1
}

# stack from m1 up to m4 over a square of side 1 um
proc stack {x y {top m4}} {
    rect m1 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    if {$top eq "m2"} return
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    if {$top eq "m3"} return
    via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# draw a p-tap ring with m1 over it, centred on the edges given
proc tap_ring {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_guard_draw
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect mcon [expr {$a0 + 0.3}] [expr {$b0 - 0.085}] [expr {$a1 - 0.3}] [expr {$b0 + 0.085}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b0 + 0.115}]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect mcon [expr {$a0 - 0.085}] [expr {$b0 + 0.3}] [expr {$a0 + 0.085}] [expr {$b1 - 0.3}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a0 + 0.115}] [expr {$b1 + 0.115}]
    }
}

# place a cell with its origin at (x, y)
proc place {cell x y {orient 0}} {
    set x [format %.3f [expr {round($x / 0.005) * 0.005}]]
    set y [format %.3f [expr {round($y / 0.005) * 0.005}]]
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# label a port on metal
proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# interleave two unit groups so that their centroids coincide
proc centroid_order {a b} {
    set ha [expr {$a / 2}]
    set hb [expr {$b / 2}]
    set n [expr {$ha + $hb}]
    set half {}
    set placed 0
    for {set i 0} {$i < $n} {incr i} {
        if {$placed < round(($i + 0.5) * $ha / double(max($n, 1)))} {
            lappend half A
            incr placed
        } else {
            lappend half B
        }
    }
    set centre {}
    if {$a % 2 && $b % 2} {
        set centre {A D B}
    } elseif {$a % 2} {
        set centre {A}
    } elseif {$b % 2} {
        set centre {B}
    }
    set order [concat $half $centre [lreverse $half]]

    # Two odd counts have no mirror order, so swap neighbours next to the centre until the moments agree.
    set c [expr {([llength $order] - 1) / 2.0}]
    while 1 {
        set moment 0.0
        foreach i [lsearch -all $order A] {set moment [expr {$moment + $i - $c}]}
        if {abs($moment) < 0.25} break
        if {$moment < 0} {set pair {A B}} else {set pair {B A}}
        set best -1
        for {set i 0} {$i < [llength $order] - 1} {incr i} {
            if {[lrange $order $i [expr {$i + 1}]] eq $pair} {
                if {$best < 0 || abs($i + 0.5 - $c) < abs($best + 0.5 - $c)} {set best $i}
            }
        }
        if {$best < 0} {
            puts "centroid: no swap left, moment $moment"
            break
        }
        set order [lreplace $order $best [expr {$best + 1}] {*}[lreverse $pair]]
    }
    return $order
}

# centroid of each group in units of the pitch
proc centroids {order} {
    set result {}
    foreach group {A B} {
        set positions [lsearch -all $order $group]
        set sum 0
        foreach i $positions {incr sum $i}
        lappend result $group [format %.3f [expr {double($sum) / max([llength $positions], 1)}]]
    }
    return $result
}

# Draw one transistor with its gate bars, strip vias and m2 risers.
# Risers of the up strips run to ytop, those of the down strips to ybot, and
# gate stubs leave each bar at the strips that run the other way, to gtop and gbot.
proc mos_cell {name w l nf topc botc up ytop ybot {dummy 0} {gtop {}} {gbot {}}} {
    global geo
    if {$gtop eq ""} {set gtop $ytop}
    if {$gbot eq ""} {set gbot $ybot}
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc min_allc 0]]

    # Place the strips where the kit's generator draws them. A gate contacted at one end only
    # moves the device 0.155 um away from that end.
    set he [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set dx [expr {2 * $he + 0.29}]
    set yo [expr {($botc - $topc) * 0.155}]
    set hw [expr {$w / 2.0}]
    set yh [expr {$hw + 0.275}]
    set hh [expr {max($l, 0.33) / 2.0}]
    set x0 [expr {-$nf * $dx / 2.0}]
    set xg0 [expr {$x0 + $dx / 2.0 - $hh}]
    set xg1 [expr {-$x0 - $dx / 2.0 + $hh}]
    set ups {}
    set downs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $dx}]
        rect m1 [expr {$x - 0.13}] [expr {$yo - $hw}] [expr {$x + 0.13}] [expr {$yo + $hw}]
        if {($k % 2 == 0) == ($up eq "outer")} {lappend ups $x} else {lappend downs $x}
    }

    # poly, li and m1 bars join the gate heads at each contacted end
    foreach side {1 -1} on [list $topc $botc] {
        if {!$on} continue
        set yc [expr {$yo + $side * $yh}]
        rect poly $xg0 [expr {$yc - 0.165}] $xg1 [expr {$yc + 0.165}]
        rect li $xg0 [expr {$yc - 0.085}] $xg1 [expr {$yc + 0.085}]
        set y0 [expr {$side > 0 ? $yc - 0.115 : $yc - 0.145}]
        set y1 [expr {$side > 0 ? $yc + 0.145 : $yc + 0.115}]
        rect m1 [expr {$x0 - 0.16}] $y0 [expr {-$x0 + 0.16}] $y1
    }

    if {$dummy} {
        # tie drain, source and gate together on m1
        rect m1 [expr {$x0 - 0.13}] [expr {$yo - 0.07}] [expr {-$x0 + 0.13}] [expr {$yo + 0.07}]
        rect m1 [expr {$x0 - 0.13}] [expr {$yo + $hw}] [expr {$x0 + 0.13}] [expr {$yo + $yh + 0.145}]
    } else {
        foreach x $ups {
            rect via1 [expr {$x - 0.13}] [expr {$yo + 0.1}] [expr {$x + 0.13}] [expr {$yo + $hw - 0.1}]
            rect m2 [expr {$x - 0.14}] [expr {$yo + 0.05}] [expr {$x + 0.14}] $ytop
        }
        foreach x $downs {
            rect via1 [expr {$x - 0.13}] [expr {$yo - $hw + 0.1}] [expr {$x + 0.13}] [expr {$yo - 0.1}]
            rect m2 [expr {$x - 0.14}] $ybot [expr {$x + 0.14}] [expr {$yo - 0.05}]
        }
        if {$topc} {
            set yc [expr {$yo + $yh}]
            foreach x $downs {
                rect via1 [expr {$x - 0.13}] [expr {$yc - 0.115}] [expr {$x + 0.13}] [expr {$yc + 0.145}]
                rect m2 [expr {$x - 0.14}] [expr {$yc - 0.145}] [expr {$x + 0.14}] $gtop
            }
        }
        if {$botc} {
            set yc [expr {$yo - $yh}]
            foreach x $ups {
                rect via1 [expr {$x - 0.13}] [expr {$yc - 0.145}] [expr {$x + 0.13}] [expr {$yc + 0.115}]
                rect m2 [expr {$x - 0.14}] $gbot [expr {$x + 0.14}] [expr {$yc + 0.145}]
            }
        }
    }
    set geo($name,up) $ups
    set geo($name,down) $downs
    set geo($name,gtop) [expr {$topc ? $downs : {}}]
    set geo($name,gbot) [expr {$botc ? $ups : {}}]
    set geo($name,half) [expr {-$x0 + 0.145}]
    set geo($name,top) [expr {$yo + ($topc ? $yh + 0.145 : $hw)}]
    set geo($name,bottom) [expr {$yo - ($botc ? $yh + 0.145 : $hw)}]
}

# via2 at every riser of a placed cell that lands on a bus
proc land {cell x kind y0 y1} {
    global geo
    foreach dx $geo($cell,$kind) {via2 [expr {$x + $dx}] $y0 $y1}
}

# stack buses outward from a row centre, given as name and height pairs
proc bus_stack {centre dir first names} {
    global bus bus_gap
    set edge [expr {$centre + $dir * $first}]
    foreach {name h} $names {
        set far [expr {$edge + $dir * $h}]
        set bus($name) [lsort -real [list $edge $far]]
        set edge [expr {$far + $dir * $bus_gap}]
    }
}

# lower and upper halves of a bus shared by risers from both sides
proc upper {name} {
    global bus
    lassign $bus($name) y0 y1
    set mid [expr {($y0 + $y1) / 2.0}]
    return [list [expr {$mid + 0.2}] [expr {$y1 - 0.1}]]
}
proc lower {name} {
    global bus
    lassign $bus($name) y0 y1
    set mid [expr {($y0 + $y1) / 2.0}]
    return [list [expr {$y0 + 0.1}] [expr {$mid - 0.2}]]
}
proc inner {name} {
    global bus
    lassign $bus($name) y0 y1
    return [list [expr {$y0 + 0.1}] [expr {$y1 - 0.1}]]
}

# row orders
set main_order [concat D [centroid_order $cg_units $cs_units] D]
set load_order [concat D [centroid_order $rcg_units $rcs_units] D]
puts "main row (A = CG, B = CS): [join $main_order {}]"
puts "main row centroids: [centroids $main_order]"
puts "load row (A = R_CG, B = R_CS): [join $load_order {}]"
puts "load row centroids: [centroids $load_order]"

# bus stacks around the main row at y = 0
set ring_gap 3.0
# Source and drain buses sit nearest the row, so the risers that carry current stay short.
bus_stack 0 1 3.6 [list vss_main $supply_bus vg_cg_top $gate_bus gcs_top $gate_bus rfin 2.4]
bus_stack 0 -1 3.6 [list ncg_main $wide_bus vg_cg_bot $gate_bus gcs_bot $gate_bus nx $wide_bus]
set casc_y [expr {[lindex $bus(nx) 0] - 4.8}]
bus_stack $casc_y 1 3.6 [list vb_casc_top $gate_bus]
bus_stack $casc_y -1 3.6 [list vb_casc_bot $gate_bus ncs $wide_bus ncg_load $wide_bus]
set res_half [expr {($load_l - 0.16) / 2.0 + 2.99}]
set load_y [expr {[lindex $bus(ncg_load) 0] - $bus_gap - $res_half}]
set bus(vdd) [list [expr {$load_y - $res_half - $bus_gap - $supply_bus}] [expr {$load_y - $res_half - $bus_gap}]]

# sink section above the rfin bus
bus_stack [lindex $bus(rfin) 1] 1 $bus_gap [list vb_sink $gate_bus]
set sink_y [expr {[lindex $bus(vb_sink) 1] + 4.0}]
set sink_res_half [expr {($sink_res_l - 0.16) / 2.0 + 2.99}]
set sink_res_dy [expr {4.2 + $sink_res_half}]
set bus(vss_top) [list [expr {$sink_y + $sink_res_dy + $sink_res_half + $bus_gap}] \
    [expr {$sink_y + $sink_res_dy + $sink_res_half + $bus_gap + $wide_bus}]]

# buffer section below the vdd bus
set follower_half_h 6.2
set bus(in) [list [expr {[lindex $bus(vdd) 0] - $bus_gap - $gate_bus}] [expr {[lindex $bus(vdd) 0] - $bus_gap}]]
set follower_y [expr {[lindex $bus(in) 0] - $bus_gap - $follower_half_h}]
bus_stack [expr {$follower_y - $follower_half_h}] -1 $bus_gap [list out $wide_bus vb_buf $gate_bus]
set bsink_y [expr {[lindex $bus(vb_buf) 0] - 4.0}]
set bus(vss_bottom) [list [expr {$bsink_y - 3.7 - 2.5}] [expr {$bsink_y - 3.7}]]

# cells
puts "drawing unit cells"
mos_cell unit_main $unit_w $unit_l $unit_nf 1 1 outer [expr {[lindex [lower rfin] 1] + 0.1}] [expr {[lindex [upper nx] 0] - 0.1}] \
    0 [lindex $bus(gcs_top) 1] [lindex $bus(gcs_bot) 0]
mos_cell unit_casc $unit_w $unit_l $unit_nf 1 1 outer [expr {[lindex [lower nx] 1] + 0.1 - $casc_y}] [expr {[lindex [upper ncs] 0] - 0.1 - $casc_y}] \
    0 [expr {[lindex $bus(vb_casc_top) 1] - $casc_y}] [expr {[lindex $bus(vb_casc_bot) 0] - $casc_y}]
mos_cell unit_dummy $unit_w $unit_l $unit_nf 1 1 outer 0 0 1

# sink: transistor under its own degeneration resistor
load sink_res
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w 2.85 l $sink_res_l nx 1 m 1 guard 1]]
set sink_strap [expr {($sink_res_l - 0.16) / 2.0}]
set sink_pad0 [expr {$sink_res_dy - $sink_strap - 1.9}]
set sink_pad1 [expr {$sink_res_dy - $sink_strap - 0.3}]
mos_cell sink_mos $sink_w $sink_l $sink_nf 0 1 outer [expr {$sink_pad1 + 0.1}] [expr {[lindex [upper rfin] 0] - 0.1 - $sink_y}] \
    0 {} [expr {[lindex $bus(vb_sink) 0] - $sink_y}]
load sink_mos
set sx [expr {$geo(sink_mos,half) - 0.005}]
rect m2 -$sx [expr {$sink_pad0 - 0.1}] $sx [expr {$sink_pad1 + 0.1}]
rect via1 -1.2 $sink_pad0 1.2 $sink_pad1
rect m1 -1.3 [expr {$sink_pad0 - 0.1}] 1.3 [expr {$sink_pad1 + 0.1}]
place sink_res 0 $sink_res_dy
set top_pad0 [expr {$sink_res_dy + $sink_strap + 0.3}]
set top_pad1 [expr {$sink_res_dy + $sink_strap + 1.9}]
rect via1 -1.2 $top_pad0 1.2 $top_pad1
rect m1 -1.3 [expr {$top_pad0 - 0.1}] 1.3 [expr {$top_pad1 + 0.1}]
rect m2 -1.3 [expr {$top_pad0 - 0.1}] 1.3 [expr {$top_pad1 + 0.1}]
rect m2 -0.5 $top_pad0 0.5 [expr {[lindex $bus(vss_top) 1] - 0.1 - $sink_y}]

# load resistor row, one generator call for every unit and dummy
set load_count [llength $load_order]
load load_row
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w 2.85 l $load_l nx $load_count m 1 guard 1]]

# follower and buffer sink
set follower_top [expr {[lindex [lower vdd] 1] + 0.1 - $follower_y}]
set follower_bot [expr {[lindex [upper out] 0] - 0.1 - $follower_y}]
mos_cell follower $follower_w $follower_l $follower_nf 1 0 inner $follower_top $follower_bot \
    0 [expr {[lindex $bus(in) 1] - $follower_y}]
mos_cell bsink $bsink_w $bsink_l $bsink_nf 1 0 inner [expr {[lindex [lower out] 1] + 0.1 - $bsink_y}] \
    [expr {[lindex $bus(vss_bottom) 0] - $bsink_y}] 0 [expr {[lindex $bus(vb_buf) 1] - $bsink_y}]

# coupling capacitor plate with its bottom-plate contact strip removed
load cc_plate
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cc_side l $cc_side nx 1 ny 1]]
set cc_x [expr {$cc_side / 2.0 + 0.93}]
set cc_y [expr {$cc_side / 2.0 + 0.2}]
box values [expr {$cc_side / 2.0 - 0.5}]um -${cc_y}um [expr {$cc_x + 0.1}]um ${cc_y}um
erase m4
erase via3
rect m3 -$cc_x -$cc_y $cc_x $cc_y

load pad_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $pad_side l $pad_side nx 1 ny 1]]

load rb
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $rb_l nx 1 m 1 guard 1]]

# top cell
load aitenna_core
puts "placing rows"
set main_count [llength $main_order]
set row_x1 [expr {$row_x0 + ($main_count - 1) * $unit_pitch}]
set ring_x0 [expr {$row_x0 - $geo(unit_main,half) - 0.7}]
set ring_x1 [expr {$row_x1 + $geo(unit_main,half) + 0.7}]
set bus_x0 [expr {$ring_x0 - 0.3}]
set bus_x1 [expr {$ring_x1 + 0.3}]

# main row: CG and CS units between dummies
set i 0
foreach unit $main_order {
    set x [expr {$row_x0 + $i * $unit_pitch}]
    switch $unit {
        A {
            place unit_main $x 0
            land unit_main $x up {*}[lower rfin]
            land unit_main $x gtop {*}[inner vg_cg_top]
            land unit_main $x down {*}[inner ncg_main]
            land unit_main $x gbot {*}[inner vg_cg_bot]
        }
        B {
            place unit_main $x 0
            land unit_main $x up {*}[inner vss_main]
            land unit_main $x gtop {*}[inner gcs_top]
            land unit_main $x down {*}[upper nx]
            land unit_main $x gbot {*}[inner gcs_bot]
        }
        D {
            place unit_dummy $x 0
            rect m1 [expr {$x - $geo(unit_dummy,half)}] $geo(unit_dummy,top) [expr {$x + $geo(unit_dummy,half)}] $ring_gap
        }
    }
    incr i
}
tap_ring $ring_x0 -$ring_gap $ring_x1 $ring_gap

# cascode row under the main row, aligned with its left end
set casc_order [concat D [lrepeat $casc_units C] D]
set i 0
foreach unit $casc_order {
    set x [expr {$row_x0 + $i * $unit_pitch}]
    if {$unit eq "D"} {
        place unit_dummy $x $casc_y
        rect m1 [expr {$x - $geo(unit_dummy,half)}] [expr {$casc_y + $geo(unit_dummy,top)}] \
            [expr {$x + $geo(unit_dummy,half)}] [expr {$casc_y + $ring_gap}]
    } else {
        place unit_casc $x $casc_y
        land unit_casc $x up {*}[lower nx]
        land unit_casc $x gtop {*}[inner vb_casc_top]
        land unit_casc $x down {*}[upper ncs]
        land unit_casc $x gbot {*}[inner vb_casc_bot]
    }
    incr i
}
set casc_x1 [expr {$row_x0 + ([llength $casc_order] - 1) * $unit_pitch + $geo(unit_main,half) + 0.7}]
tap_ring $ring_x0 [expr {$casc_y - $ring_gap}] $casc_x1 [expr {$casc_y + $ring_gap}]

# load resistors: top ends on ncg or ncs, bottom ends on vdd, dummies shorted on vdd
set load_xc [expr {($row_x0 + $row_x1) / 2.0}]
place load_row $load_xc $load_y
set pad_in [expr {($load_l - 0.16) / 2.0 + 0.3}]
set pad_out [expr {($load_l - 0.16) / 2.0 + 1.9}]
set i 0
foreach unit $load_order {
    set x [expr {$load_xc + ($i - ($load_count - 1) / 2.0) * $res_pitch}]
    rect via1 [expr {$x - 1.0}] [expr {$load_y + $pad_in}] [expr {$x + 1.0}] [expr {$load_y + $pad_out}]
    rect via1 [expr {$x - 1.0}] [expr {$load_y - $pad_out}] [expr {$x + 1.0}] [expr {$load_y - $pad_in}]
    rect m2 [expr {$x - 1.1}] [expr {$load_y - $pad_out - 0.1}] [expr {$x + 1.1}] [expr {$load_y - $pad_in + 0.1}]
    rect m2 [expr {$x - 0.5}] [expr {[lindex [upper vdd] 0] - 0.1}] [expr {$x + 0.5}] [expr {$load_y - $pad_in}]
    via2 $x {*}[upper vdd] 0.36
    rect m2 [expr {$x - 1.1}] [expr {$load_y + $pad_in - 0.1}] [expr {$x + 1.1}] [expr {$load_y + $pad_out + 0.1}]
    switch $unit {
        A {
            rect m2 [expr {$x - 0.5}] [expr {$load_y + $pad_in}] [expr {$x + 0.5}] [expr {[lindex [lower ncs] 1] + 0.1}]
            via2 $x {*}[inner ncg_load] 0.36
        }
        B {
            rect m2 [expr {$x - 0.5}] [expr {$load_y + $pad_in}] [expr {$x + 0.5}] [expr {[lindex [lower ncs] 1] + 0.1}]
            via2 $x {*}[lower ncs] 0.36
        }
        D {
            rect m2 [expr {$x - 0.5}] [expr {$load_y - $pad_in}] [expr {$x + 0.5}] [expr {$load_y + $pad_in}]
        }
    }
    incr i
}

# CG sinks above the rfin bus
set sink_x0 $row_x0
for {set i 0} {$i < $sink_units} {incr i} {
    set x [expr {$sink_x0 + $geo(sink_mos,half) + $i * $sink_pitch}]
    place sink_mos $x $sink_y
    land sink_mos $x down {*}[upper rfin]
    land sink_mos $x gbot {*}[inner vb_sink]
    rect via2 [expr {$x - 0.36}] [expr {[lindex $bus(vss_top) 0] + 0.1}] [expr {$x + 0.36}] [expr {[lindex $bus(vss_top) 1] - 0.1}]
}
set sink_x1 [expr {$sink_x0 + 2 * $geo(sink_mos,half) + ($sink_units - 1) * $sink_pitch}]
tap_ring [expr {$sink_x0 - 0.7}] [expr {$sink_y + $geo(sink_mos,bottom) - 0.6}] [expr {$sink_x1 + 0.7}] [expr {$sink_y + $geo(sink_mos,top) + 0.7}]

# buffers: followers in their own deep n-wells over the sinks
set bsink_group [expr {$buffer_sink_units * $bsink_pitch}]
foreach side {p n} k {0 1} {
    set gx0 [expr {$ring_x0 + $geo(bsink,half) + 0.7 + $k * ($bsink_group + 4.0)}]
    set fx [expr {$gx0 + $bsink_group / 2.0 - $bsink_pitch / 2.0}]
    set buffer_x($side) [list $gx0 [expr {$gx0 + $bsink_group - $bsink_pitch}] $fx]
    place follower $fx $follower_y
    land follower $fx up {*}[lower vdd]
    land follower $fx gtop {*}[inner in]
    land follower $fx down {*}[upper out]

    # body ring on the output, deep n-well ring on vdd
    set fh [expr {$geo(follower,half) + 0.8}]
    set ring_top [expr {$follower_y + $geo(follower,top) + 0.6}]
    set ring_bot [expr {$follower_y + $geo(follower,bottom) - 0.7}]
    tap_ring [expr {$fx - $fh}] $ring_bot [expr {$fx + $fh}] $ring_top
    box values [expr {$fx - $fh - 1.6}]um [expr {$ring_bot - 1.6}]um [expr {$fx + $fh + 1.6}]um [expr {$ring_top + 1.6}]um
    sky130::deep_nwell_draw
    foreach sx [list [expr {$fx - $fh}] [expr {$fx + $fh}]] {
        rect via1 [expr {$sx - 0.13}] [expr {$ring_bot - 0.1}] [expr {$sx + 0.13}] [expr {$ring_bot + 0.4}]
        rect m1 [expr {$sx - 0.13}] [expr {$ring_bot - 0.2}] [expr {$sx + 0.13}] [expr {$ring_bot + 0.5}]
        rect m2 [expr {$sx - 0.14}] [expr {[lindex [upper out] 0] - 0.1}] [expr {$sx + 0.14}] [expr {$ring_bot + 0.6}]
        via2 $sx {*}[upper out]
    }
    set nwell_x [expr {$fx - $fh - 1.6 - 0.03}]
    set nwell_top [expr {$ring_top + 1.6 + 0.03}]
    rect mcon [expr {$nwell_x - 0.085}] [expr {$nwell_top - 3.0}] [expr {$nwell_x + 0.085}] [expr {$nwell_top - 0.5}]
    rect m1 [expr {$nwell_x - 0.13}] [expr {$nwell_top - 3.1}] [expr {$nwell_x + 0.13}] [expr {$nwell_top - 0.4}]
    rect via1 [expr {$nwell_x - 0.13}] [expr {$nwell_top - 3.0}] [expr {$nwell_x + 0.13}] [expr {$nwell_top - 0.5}]
    rect m2 [expr {$nwell_x - 0.14}] [expr {$nwell_top - 3.1}] [expr {$nwell_x + 0.14}] [expr {[lindex [lower vdd] 1] + 0.1}]
    via2 $nwell_x {*}[lower vdd]

    for {set i 0} {$i < $buffer_sink_units} {incr i} {
        set x [expr {$gx0 + $i * $bsink_pitch}]
        place bsink $x $bsink_y
        land bsink $x up {*}[lower out]
        land bsink $x gtop {*}[inner vb_buf]
        land bsink $x down {*}[inner vss_bottom]
    }
    set bh [expr {$geo(bsink,half) + 0.7}]
    tap_ring [expr {$gx0 - $bh}] [expr {$bsink_y + $geo(bsink,bottom) - 0.7}] \
        [expr {$gx0 + $bsink_group - $bsink_pitch + $bh}] [expr {$bsink_y + $geo(bsink,top) + 0.6}]
}

# coupling capacitor right of the main row, bottom plates joined into one gcs sheet
set cc_x0 [expr {$bus_x1 + 1.5}]
set cc_pitch_x [expr {2 * $cc_x + 1.2}]
set cc_pitch_y [expr {2 * $cc_y + 2.0}]
set cc_rows [expr {($cc_plates + $cc_columns - 1) / $cc_columns}]
set cc_top [expr {[lindex $bus(rfin) 1] + 20.0}]
set plates {}
for {set i 0} {$i < $cc_plates} {incr i} {
    set x [expr {$cc_x0 + $cc_x + ($i % $cc_columns) * $cc_pitch_x}]
    set y [expr {$cc_top - $cc_y - ($i / $cc_columns) * $cc_pitch_y}]
    place cc_plate $x $y
    lappend plates [list $x $y]
}
set cc_x1 [expr {$cc_x0 + ($cc_columns - 1) * $cc_pitch_x + 2 * $cc_x}]
set cc_bottom [expr {$cc_top - ($cc_rows - 1) * $cc_pitch_y - 2 * $cc_y}]
rect m3 $cc_x0 $cc_bottom $cc_x1 $cc_top

# top plates joined on m4, fed from the rfin bus
set top_x0 [expr {-$cc_side / 2.0 - 0.535}]
set top_x1 [expr {$cc_side / 2.0 - 0.925}]
set top_y [expr {$cc_side / 2.0 - 0.195}]
foreach plate $plates {
    lassign $plate x y
    if {$x + $cc_pitch_x < $cc_x1} {
        rect m4 [expr {$x + $top_x1 - 1.0}] [expr {$y - 5.0}] [expr {$x + $cc_pitch_x + $top_x0 + 1.0}] [expr {$y + 5.0}]
    }
    if {$y - $cc_pitch_y > $cc_bottom} {
        rect m4 [expr {$x - 5.0}] [expr {$y - $cc_pitch_y + $top_y - 1.0}] [expr {$x + 5.0}] [expr {$y - $top_y + 1.0}]
    }
}
lassign [lindex $plates 0] x y
lassign [inner rfin] r0 r1
via3 [expr {$bus_x1 - 3.0}] $r0 [expr {$bus_x1 - 0.5}] $r1
rect m4 [expr {$bus_x1 - 3.1}] [expr {$r0 - 0.1}] [expr {$x + $top_x0 + 1.0}] [expr {$r1 + 0.1}]

# R_B from vb_cs to the gcs sheet, above the main row
set rb_y [expr {$cc_top - 8.0}]
set rb_pad [expr {($rb_l - 0.16) / 2.0 + 1.1}]
set rb_x [expr {$cc_x0 - $rb_pad - 3.0}]
place rb $rb_x $rb_y 90
foreach end {-1 1} {
    set x [expr {$rb_x + $end * $rb_pad}]
    rect m1 [expr {$x - 0.8}] [expr {$rb_y - 0.3}] [expr {$x + 0.8}] [expr {$rb_y + 0.3}]
    rect m2 [expr {$x - 0.8}] [expr {$rb_y - 0.3}] [expr {$x + 0.8}] [expr {$rb_y + 0.3}]
    rect via1 [expr {$x - 0.6}] [expr {$rb_y - 0.13}] [expr {$x + 0.6}] [expr {$rb_y + 0.13}]
    rect m3 [expr {$x - 0.8}] [expr {$rb_y - 0.3}] [expr {$x + 0.8}] [expr {$rb_y + 0.3}]
    rect via2 [expr {$x - 0.6}] [expr {$rb_y - 0.14}] [expr {$x + 0.6}] [expr {$rb_y + 0.14}]
}
rect m3 [expr {$rb_x + $rb_pad}] [expr {$rb_y - 0.3}] [expr {$cc_x0 + 1.0}] [expr {$rb_y + 0.3}]
set rb_ring [expr {$rb_y + 0.74}]
rect mcon [expr {$rb_x - 10.0}] [expr {$rb_ring - 0.085}] [expr {$rb_x + 10.0}] [expr {$rb_ring + 0.085}]
rect m1 [expr {$rb_x - 10.1}] [expr {$rb_ring - 0.115}] [expr {$rb_x + 10.1}] [expr {$rb_ring + 0.115}]
stack $rb_x [expr {$rb_ring + 0.4}] m3
rect m3 [expr {$rb_x - 0.5}] [expr {$rb_ring + 0.4}] [expr {$rb_x + 0.5}] [lindex $bus(vss_top) 0]

# padding capacitor on ncs, bottom plate on the cascode ring
set pad_x [expr {$casc_x1 + 6.5}]
place pad_cap $pad_x $casc_y
rect m3 [expr {$casc_x1 - 0.5}] [expr {$casc_y - 0.5}] [expr {$pad_x - 3.0}] [expr {$casc_y + 0.5}]
stack [expr {$casc_x1 + 0.3}] $casc_y m3
lassign [inner ncs] r0 r1
rect m4 [expr {$pad_x - 1.5}] [lindex $bus(ncs) 0] [expr {$pad_x + 0.5}] [expr {$casc_y - 1.0}]
via3 [expr {$pad_x - 1.3}] $r0 [expr {$pad_x + 0.3}] $r1

# buses
puts "drawing buses"
set spine_vss {7.5 10.5}
set spine_vg_cg {2.0 3.0}
set spine_vb_casc {4.0 5.0}
proc hbus {name x0 x1} {
    global bus
    lassign $bus($name) y0 y1
    rect m3 $x0 $y0 $x1 $y1
}
hbus vg_cg_top [lindex $spine_vg_cg 0] $bus_x1
hbus vg_cg_bot [lindex $spine_vg_cg 0] $bus_x1
hbus gcs_top $bus_x0 [expr {$cc_x0 + 1.0}]
hbus gcs_bot $bus_x0 [expr {$cc_x0 + 1.0}]
hbus vss_main [lindex $spine_vss 0] $bus_x1
hbus rfin $bus_x0 $bus_x1
hbus ncg_main $bus_x0 $bus_x1
hbus nx $bus_x0 $bus_x1
hbus vb_casc_top [lindex $spine_vb_casc 0] [expr {$casc_x1 + 0.3}]
hbus vb_casc_bot [lindex $spine_vb_casc 0] [expr {$casc_x1 + 0.3}]
hbus ncs $bus_x0 $bus_x1
set load_half [expr {($load_count * 2.85 + ($load_count - 1) * 0.48) / 2.0 + 0.565}]
hbus ncg_load [expr {$load_xc - $load_half}] [expr {$load_xc + $load_half}]
lassign $buffer_x(p) gx0 gx1 fx_p
lassign $buffer_x(n) hx0 hx1 fx_n
set bh [expr {$geo(bsink,half) + 0.7}]
hbus vdd [expr {min($load_xc - $load_half, $gx0 - $bh)}] [expr {max($load_xc + $load_half, $hx1 + $bh)}]
hbus vb_sink [expr {$sink_x0 - 1.0}] [expr {$sink_x1 + 1.0}]
hbus vss_top [lindex $spine_vss 0] [expr {$rb_x + 1.0}]
hbus vb_buf [expr {$gx0 - $bh}] [expr {$hx1 + $bh}]
hbus vss_bottom [lindex $spine_vss 0] [expr {$hx1 + $bh}]
set fh [expr {$geo(follower,half) + 0.3}]
lassign $bus(in) y0 y1
rect m3 [expr {$fx_p - $fh}] $y0 [expr {$fx_p + $fh}] $y1
rect m3 [expr {$fx_n - $fh}] $y0 [expr {$fx_n + $fh}] $y1
lassign $bus(out) y0 y1
rect m3 [expr {$gx0 - $bh}] $y0 [expr {$gx1 + $bh}] $y1
rect m3 [expr {$hx0 - $bh}] $y0 [expr {$hx1 + $bh}] $y1

# vss and rfin doubled on m4 along the main row
foreach name {vss_main rfin} x0 [list [lindex $spine_vss 0] $bus_x0] {
    lassign $bus($name) y0 y1
    rect m4 $x0 $y0 [expr {$bus_x1 - 0.5}] $y1
    via3 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$bus_x1 - 0.8}] [expr {$y1 - 0.3}]
}

# ncg from the CG drains to the load row over the cascode row, then to the outp follower
set strap_x [expr {$pad_x + 8.0}]
while {$strap_x < $bus_x1 - 2.0} {
    if {abs($strap_x - $fx_n) > 4.0} {
        rect m4 [expr {$strap_x - 1.0}] [lindex $bus(ncg_load) 0] [expr {$strap_x + 1.0}] [lindex $bus(ncg_main) 1]
        foreach name {ncg_main ncg_load} {
            lassign [inner $name] r0 r1
            via3 [expr {$strap_x - 0.8}] $r0 [expr {$strap_x + 0.8}] $r1
        }
    }
    set strap_x [expr {$strap_x + 10.0}]
}
foreach {from fx} [list ncg_load $fx_p ncs $fx_n] {
    rect m4 [expr {$fx - 1.0}] [lindex $bus(in) 0] [expr {$fx + 1.0}] [lindex $bus($from) 1]
    foreach name [list $from in] {
        lassign [inner $name] r0 r1
        via3 [expr {$fx - 0.8}] $r0 [expr {$fx + 0.8}] $r1
    }
}

# vss spine on m4 with every ring and vss bus tied to it
set sx [expr {([lindex $spine_vss 0] + [lindex $spine_vss 1]) / 2.0}]
rect m4 {*}[lindex $spine_vss 0] [lindex $bus(vss_bottom) 0] {*}[lindex $spine_vss 1] [lindex $bus(vss_top) 1]
foreach name {vss_top vss_main vss_bottom} {
    lassign [inner $name] r0 r1
    via3 [expr {[lindex $spine_vss 0] + 0.3}] $r0 [expr {[lindex $spine_vss 1] - 0.3}] $r1
}
set load_ring [expr {$load_xc - $load_half}]
rect mcon [expr {$load_ring - 0.085}] [expr {$load_y - 2.0}] [expr {$load_ring + 0.085}] [expr {$load_y + 2.0}]
rect m1 [expr {$load_ring - 0.115}] [expr {$load_y - 2.1}] [expr {$load_ring + 0.115}] [expr {$load_y + 2.1}]
foreach {ring_x ring_y} [list $ring_x0 0 $ring_x0 $casc_y [expr {$sink_x0 - 0.7}] $sink_y \
        $load_ring $load_y [expr {$gx0 - $bh}] $bsink_y] {
    rect m1 $sx [expr {$ring_y - 0.3}] $ring_x [expr {$ring_y + 0.3}]
    stack $sx $ring_y
}
rect m1 [expr {$gx1 + $bh}] [expr {$bsink_y - 0.3}] [expr {$hx0 - $bh}] [expr {$bsink_y + 0.3}]

# gate spines
foreach {spine top bot} [list $spine_vg_cg vg_cg_top vg_cg_bot $spine_vb_casc vb_casc_top vb_casc_bot] {
    lassign $spine x0 x1
    rect m4 $x0 [lindex $bus($bot) 0] $x1 [lindex $bus($top) 1]
    foreach name [list $top $bot] {
        lassign [inner $name] r0 r1
        via3 [expr {$x0 + 0.2}] $r0 [expr {$x1 - 0.2}] $r1
    }
}

# ports, with rfin, vss and vdd taken from the middle of the rows
puts "labelling ports"
proc bus_label {name port x0 x1} {
    global bus
    lassign [inner $name] y0 y1
    port_label $port m3 $x0 $y0 $x1 $y1
}
lassign [inner rfin] y0 y1
port_label rfin m4 [expr {$load_xc - 1.0}] $y0 [expr {$load_xc + 1.0}] $y1
bus_label vg_cg_top vg_cg 5.5 7.0
set x [expr {$rb_x - $rb_pad}]
port_label vb_cs m3 [expr {$x - 0.6}] [expr {$rb_y - 0.2}] [expr {$x + 0.6}] [expr {$rb_y + 0.2}]
bus_label vb_sink vb_sink [expr {$sink_x0 - 0.9}] [expr {$sink_x0 + 0.5}]
bus_label vb_casc_top vb_casc 5.5 7.0
bus_label vb_buf vb_buf [expr {$gx0 - $bh + 0.1}] [expr {$gx0 - $bh + 1.5}]
bus_label out outp [expr {$gx0 - $bh + 0.1}] [expr {$gx0 - $bh + 1.5}]
bus_label out outn [expr {$hx0 - $bh + 0.1}] [expr {$hx0 - $bh + 1.5}]
bus_label vdd vdd [expr {$load_xc - 1.0}] [expr {$load_xc + 1.0}]
lassign [inner vss_main] y0 y1
port_label vss m4 [expr {$load_xc - 1.0}] $y0 [expr {$load_xc + 1.0}] $y1

# write the cells and a GDS copy
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core %.1f x %.1f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
writeall force
gds write aitenna_core
puts "wrote build/layout/aitenna_core.mag and aitenna_core.gds"
quit -noprompt
