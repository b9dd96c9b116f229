# Aitenna core layout

# unit counts
set cg_units 8
set cs_units 34
set casc_units 17
set rcg_units 6
set rcs_units 26
set sink_units 6
set buffer_sink_units 4
set cc_plates 6
set sq_units 6

# unit geometry in um
set unit_w 4.0
set unit_l 0.15
set unit_nf 4
set unit_pitch 2.6
set load_l 12.0
set res_pitch 3.33
set sink_w 5.0
set sink_l 0.25
set sink_nf 8
set sink_res_l 10.2
set sink_pitch 8.6
set follower_w 5.0
set follower_l 0.15
set follower_nf 72
set bsink_w 5.0
set bsink_l 0.45
set bsink_nf 16
set cc_side 30.0
set cc_columns 3
set rb_l 14.0
set pad_side 6.0
set sq_w 4.5
set sq_l 0.25
set sq_nf 4
set sq_pitch 2.9
set sq_diode_nf 10
set sq_res_l 25.0
set sq_cascode_w 2.0
set sq_sink_w 4.0

# buffer-sink pitch from the finger pitch that the generator draws, with 0.96 um between units
set bsink_pitch [expr {$bsink_nf * (2 * ceil(max($bsink_l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29) + 0.96}]

# floorplan in um
set row_x0 14.0
set bus_gap 0.4
set gate_bus 0.8
set wide_bus 2.0
set supply_bus 4.0
set gcs_bus 2.0
set rfin_bus 3.0
set via_len 1.22
set land_len 0.68
set tap_pitch 3.0
set body_tap_pitch 1.0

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

# Draw a tap ring with m1 over it, centred on the edges given. The tap is contacted by single
# cuts, each with its own li pad, every tap_pitch, because a continuous contact row and li strip
# extract as a dense resistor mesh.
proc tap_ring {x0 y0 x1 y1 {kind p} {pitch {}}} {
    global tap_pitch
    if {$pitch eq ""} {set pitch $tap_pitch}
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b1 + 0.115}]
        set length [expr {($a1 - $a0) + ($b1 - $b0)}]
        set count [expr {max(1, int(($length - 0.77) / $pitch))}]
        set step [expr {($length - 0.77) / $count}]
        for {set k 0} {$k <= $count} {incr k} {
            set f [expr {0.3 + $k * $step}]
            if {$b0 == $b1} {
                set box [list [expr {$a0 + $f}] [expr {$b0 - 0.085}] [expr {$a0 + $f + 0.17}] [expr {$b0 + 0.085}]]
            } else {
                set box [list [expr {$a0 - 0.085}] [expr {$b0 + $f}] [expr {$a0 + 0.085}] [expr {$b0 + $f + 0.17}]]
            }
            rect $cont {*}$box
            rect mcon {*}$box
            lassign $box c0 d0 c1 d1
            if {$b0 == $b1} {
                rect li [expr {$c0 - 0.085}] $d0 [expr {$c1 + 0.085}] $d1
            } else {
                rect li $c0 [expr {$d0 - 0.085}] $c1 [expr {$d1 + 0.085}]
            }
        }
    }
}

# deep n-well with its n-well ring and n-tap ring around the box given
proc deep_nwell {x0 y0 x1 y1} {
    rect dnwell $x0 $y0 $x1 $y1
    set a0 [expr {$x0 - 0.4}]
    set b0 [expr {$y0 - 0.4}]
    set a1 [expr {$x1 + 0.4}]
    set b1 [expr {$y1 + 0.4}]
    rect nwell $a0 $b0 [expr {$a0 + 1.43}] $b1
    rect nwell [expr {$a1 - 1.43}] $b0 $a1 $b1
    rect nwell $a0 $b0 $a1 [expr {$b0 + 1.43}]
    rect nwell $a0 [expr {$b1 - 1.43}] $a1 $b1
    tap_ring [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] n
}

# tie an m3 bus or sheet to m5 with a via3 and via4 stack
proc plane_tie {x y0 y1 {half 1.7}} {
    rect via3 [expr {$x - $half + 0.1}] [expr {$y0 + 0.2}] [expr {$x + $half - 0.1}] [expr {$y1 - 0.2}]
    rect m4 [expr {$x - $half}] [expr {$y0 + 0.1}] [expr {$x + $half}] [expr {$y1 - 0.1}]
    rect via4 [expr {$x - $half}] [expr {$y0 + 0.1}] [expr {$x + $half}] [expr {$y1 - 0.1}]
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

# pick count positions spread evenly over a list
proc spread {positions count} {
    set n [llength $positions]
    if {$count >= $n} {return $positions}
    set picked {}
    for {set i 0} {$i < $count} {incr i} {
        lappend picked [lindex $positions [expr {int(($i + 0.5) * $n / $count)}]]
    }
    return $picked
}

# Draw one transistor with its gate bars, strip vias and m2 risers.
# Risers of the up strips run to ytop, those of the down strips to ybot, and
# gate stubs leave each bar at some of the strips that run the other way, to gtop and gbot.
# The m1 bar spreads the gate current, so a few stubs a bar do, and fewer loops extract.
# With edge set, the bottom stub leaves at the end strip, beside one drain riser only.
proc mos_cell {name w l nf topc botc up ytop ybot {dummy 0} {gtop {}} {gbot {}} {stubs {1 1}} {edge 0} {type nfet_01v8_lvt}} {
    global geo via_len
    if {$gtop eq ""} {set gtop $ytop}
    if {$gbot eq ""} {set gbot $ybot}
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc min_allc 0]]

    # Place the strips where the kit's generator draws them. A gate contacted at one end only
    # moves the device away from that end, 0.155 um for an nfet and 0.18 um for a pfet.
    set pmos [string match pfet* $type]
    set he [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set dx [expr {2 * $he + 0.29}]
    set yo [expr {($botc - $topc) * ($pmos ? 0.18 : 0.155)}]
    set hw [expr {$w / 2.0}]
    set yh [expr {$hw + ($pmos ? 0.32 : 0.275)}]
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
    set gate_top [spread $downs [lindex $stubs 0]]
    set gate_bot [spread $ups [lindex $stubs 1]]
    if {$edge} {set gate_bot [lrange $ups 0 [lindex $stubs 1]-1]}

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
        # A short via1 at the riser end of each strip keeps the strip a tree in the extracted
        # netlist. A via along the whole strip extracts as a mesh and lowers it by a few percent only.
        set v0 [expr {$yo + $hw - 0.1 - $via_len}]
        set v1 [expr {$yo - $hw + 0.1 + $via_len}]
        foreach x $ups {
            rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] [expr {$yo + $hw - 0.1}]
            rect m2 [expr {$x - 0.14}] [expr {$v0 - 0.05}] [expr {$x + 0.14}] $ytop
        }
        foreach x $downs {
            rect via1 [expr {$x - 0.13}] [expr {$yo - $hw + 0.1}] [expr {$x + 0.13}] $v1
            rect m2 [expr {$x - 0.14}] $ybot [expr {$x + 0.14}] [expr {$v1 + 0.05}]
        }
        if {$topc} {
            set yc [expr {$yo + $yh}]
            foreach x $gate_top {
                rect via1 [expr {$x - 0.13}] [expr {$yc - 0.115}] [expr {$x + 0.13}] [expr {$yc + 0.145}]
                rect m2 [expr {$x - 0.14}] [expr {$yc - 0.145}] [expr {$x + 0.14}] $gtop
            }
        }
        if {$botc} {
            set yc [expr {$yo - $yh}]
            foreach x $gate_bot {
                rect via1 [expr {$x - 0.13}] [expr {$yc - 0.145}] [expr {$x + 0.13}] [expr {$yc + 0.115}]
                rect m2 [expr {$x - 0.14}] $gbot [expr {$x + 0.14}] [expr {$yc + 0.145}]
            }
        }
    }
    set geo($name,up) $ups
    set geo($name,down) $downs
    set geo($name,gtop) [expr {$topc ? $gate_top : {}}]
    set geo($name,gbot) [expr {$botc ? $gate_bot : {}}]
    set geo($name,half) [expr {-$x0 + 0.145}]
    set geo($name,top) [expr {$yo + ($topc ? $yh + 0.145 : $hw)}]
    set geo($name,bottom) [expr {$yo - ($botc ? $yh + 0.145 : $hw)}]
}

# via2 at every riser of a placed cell that lands on a bus, two cuts at the edge the riser enters
proc land {cell x kind y0 y1 {top m3}} {
    global geo land_len
    if {$kind in {up gtop}} {
        set y1 [expr {min($y1, $y0 + $land_len)}]
    } else {
        set y0 [expr {max($y0, $y1 - $land_len)}]
    }
    foreach dx $geo($cell,$kind) {
        via2 [expr {$x + $dx}] $y0 $y1
        if {$top eq "m4"} {
            via3 [expr {$x + $dx - 0.16}] [expr {($y0 + $y1) / 2.0 - 0.36}] [expr {$x + $dx + 0.16}] [expr {($y0 + $y1) / 2.0 + 0.36}]
        }
    }
}

# stack buses outward from a row centre, given as name and height pairs, where gap adds space
proc bus_stack {centre dir first names} {
    global bus bus_gap
    set edge [expr {$centre + $dir * $first}]
    foreach {name h} $names {
        if {$name eq "gap"} {
            set edge [expr {$edge + $dir * $h}]
            continue
        }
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
set sq_order [concat D [centroid_order $sq_units $sq_units] D]
puts "squarer row (A = MSQP, B = MSQN): [join $sq_order {}]"
puts "squarer row centroids: [centroids $sq_order]"

# bus stacks around the main row at y = 0
set ring_gap 3.0
# The gcs buses sit nearest the row, over the tap ring, so the CS gate stubs stay short and
# run beside no source or drain riser. The vss and rfin risers cross them instead.
bus_stack 0 1 2.6 [list gcs_top $gcs_bus gap 0.6 vg_cg_top $gate_bus vss_main 3.0 gap 0.8 rfin $rfin_bus]
bus_stack 0 -1 2.6 [list gcs_bot $gcs_bus gap 0.6 vg_cg_bot $gate_bus gap 0.8 ncg_main $wide_bus gap 0.8 nx $wide_bus]
set casc_y [expr {[lindex $bus(nx) 0] - 4.8}]
bus_stack $casc_y 1 3.6 [list vb_casc_top $gate_bus]
bus_stack $casc_y -1 3.6 [list vb_casc_bot $gate_bus ncs $wide_bus ncg_load $wide_bus]
set res_half [expr {($load_l - 0.16) / 2.0 + 2.99}]
set load_y [expr {[lindex $bus(ncg_load) 0] - $bus_gap - $res_half}]
set bus(vdd) [list [expr {$load_y - $res_half - $bus_gap - $supply_bus}] [expr {$load_y - $res_half - $bus_gap}]]

# sink section above the rfin bus
bus_stack [lindex $bus(rfin) 1] 1 1.6 [list vb_sink $gate_bus]
set sink_y [expr {[lindex $bus(vb_sink) 1] + 4.0}]
set sink_res_half [expr {($sink_res_l - 0.16) / 2.0 + 2.99}]
set sink_res_dy [expr {4.2 + $sink_res_half}]
set bus(vss_top) [list [expr {$sink_y + $sink_res_dy + $sink_res_half + $bus_gap}] \
    [expr {$sink_y + $sink_res_dy + $sink_res_half + $bus_gap + $wide_bus}]]

# Buffer section below the vdd bus, with gate buses above and below each follower and sink.
# The follower gate buses lie over the follower's own rings, so its gate stubs stay short.
set follower_half_h 6.2
set follower_y [expr {[lindex $bus(vdd) 0] - $bus_gap - $follower_half_h}]
set bus(in_top) [list [expr {$follower_y + 3.1}] [expr {$follower_y + 3.1 + $gate_bus}]]
set bus(in_bot) [list [expr {$follower_y - 3.1 - $gate_bus}] [expr {$follower_y - 3.1}]]
bus_stack [expr {$follower_y - $follower_half_h}] -1 $bus_gap [list out 3.0 vb_buf_top 1.6]
set bsink_y [expr {[lindex $bus(vb_buf_top) 0] - 4.0}]
bus_stack $bsink_y -1 4.0 [list vb_buf_bot 1.6 vss_bottom 3.0]

# Squarer row right of the load row, its vdd bus level with the upper half of the core's.
# The squarer's sink stands on a vss strap along the bottom edge.
set sq_y [expr {[lindex $bus(vdd) 1] + 5.0}]
bus_stack $sq_y 1 2.6 [list ncs_sq 1.0 gap 0.6 vb_casc_sq $gate_bus]
bus_stack $sq_y -1 2.6 [list sqp $gate_bus sqn $gate_bus vdd_sq 2.0]
set bus(vss_strap) [list [expr {[lindex $bus(vss_bottom) 0] - 0.3}] [expr {[lindex $bus(vss_bottom) 0] + 0.9}]]
set sq_sink_y [expr {[lindex $bus(vss_strap) 1] + 5.7}]
# leave 1 um of field between the two diffusions for the m2 jog on nsq
set sq_cascode_y [expr {$sq_sink_y + 4.31}]
set sq_jog_y [expr {$sq_cascode_y - 1.655}]
bus_stack $sq_cascode_y 1 2.0 [list vb_sq_cascode $gate_bus vb_casc_cascode $gate_bus]
bus_stack $sq_sink_y -1 3.0 [list vb_cs_sink $gate_bus]

# cells
puts "drawing unit cells"
# Gate stubs end on the gcs buses and source risers on vss. The CG units extend theirs to
# vg_cg and rfin in the top cell, so no CS riser runs under rfin.
set stub_top [expr {[lindex $bus(gcs_top) 0] + 0.83}]
set stub_bot [expr {[lindex $bus(gcs_bot) 1] - 0.83}]
set riser_top [expr {[lindex $bus(vss_main) 0] + 0.83}]
mos_cell unit_main $unit_w $unit_l $unit_nf 1 1 outer $riser_top [expr {[lindex [upper nx] 0] - 0.1}] \
    0 $stub_top $stub_bot {1 1} 1
mos_cell unit_casc $unit_w $unit_l $unit_nf 1 1 outer [expr {[lindex [lower nx] 1] + 0.1 - $casc_y}] [expr {[lindex [upper ncs] 0] - 0.1 - $casc_y}] \
    0 [expr {[lindex $bus(vb_casc_top) 1] - $casc_y}] [expr {[lindex $bus(vb_casc_bot) 0] - $casc_y}]
mos_cell unit_dummy $unit_w $unit_l $unit_nf 1 1 outer 0 0 1

# sink: transistor under its own degeneration resistor
load sink_res
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w 2.85 l $sink_res_l nx 1 m 1 guard 0]]
set sink_strap [expr {($sink_res_l - 0.16) / 2.0}]
set sink_pad0 [expr {$sink_res_dy - $sink_strap - 1.9}]
set sink_pad1 [expr {$sink_res_dy - $sink_strap - 0.3}]
mos_cell sink_mos $sink_w $sink_l $sink_nf 0 1 outer [expr {$sink_pad1 + 0.1}] [expr {[lindex [upper rfin] 0] - 0.1 - $sink_y}] \
    0 {} [expr {[lindex $bus(vb_sink) 0] - $sink_y}] {0 1} 1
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
    [list w 2.85 l $load_l nx $load_count m 1 guard 0]]

# follower and buffer sink
set follower_top [expr {[lindex [lower vdd] 1] + 0.1 - $follower_y}]
set follower_bot [expr {[lindex [upper out] 0] - 0.1 - $follower_y}]
mos_cell follower $follower_w $follower_l $follower_nf 1 1 inner $follower_top $follower_bot \
    0 [expr {[lindex $bus(in_top) 1] - $follower_y}] [expr {[lindex $bus(in_bot) 0] - $follower_y}] {3 3}
mos_cell bsink $bsink_w $bsink_l $bsink_nf 1 1 inner [expr {[lindex [lower out] 1] + 0.1 - $bsink_y}] \
    [expr {[lindex [lower vss_bottom] 0] - $bsink_y}] 0 [expr {[lindex $bus(vb_buf_top) 0] + 0.83 - $bsink_y}] \
    [expr {[lindex $bus(vb_buf_bot) 1] - 0.83 - $bsink_y}] {1 1}

# squarer pair unit, dummy and diode, with their gates fed from the bottom bar
set sq_top [expr {[lindex $bus(ncs_sq) 0] + 0.83 - $sq_y}]
set sq_bot [expr {[lindex $bus(vdd_sq) 1] - 0.83 - $sq_y}]
mos_cell sq_unit $sq_w $sq_l $sq_nf 1 1 inner $sq_top $sq_bot 0 {} [expr {[lindex $bus(sqn) 1] - 0.83 - $sq_y}] {0 1} 0 pfet_01v8
mos_cell sq_dummy $sq_w $sq_l $sq_nf 1 1 inner 0 0 1 {} {} {1 1} 0 pfet_01v8
mos_cell sq_diode $sq_w $sq_l $sq_diode_nf 1 1 inner $sq_top $sq_bot 0 {} {} {2 0} 0 pfet_01v8

# squarer cascode over its sink, joined on m2 at sq_jog_y
mos_cell sq_cascode $sq_cascode_w $unit_l 1 1 0 outer [expr {[lindex $bus(vb_sq_cascode) 0] + 0.83 - $sq_cascode_y}] \
    [expr {$sq_jog_y - 0.14 - $sq_cascode_y}] 0 [expr {[lindex $bus(vb_casc_cascode) 0] + 0.83 - $sq_cascode_y}] {} {1 0}
mos_cell sq_sink $sq_sink_w $unit_l 1 0 1 outer [expr {$sq_jog_y + 0.14 - $sq_sink_y}] \
    [expr {[lindex $bus(vss_strap) 1] - 0.1 - $sq_sink_y}] 0 {} [expr {[lindex $bus(vb_cs_sink) 1] - 0.83 - $sq_sink_y}] {0 1}

load sq_res
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $sq_res_l nx 1 m 1 guard 0]]

# upper coupling capacitor plate with its bottom-plate contact strip removed
load cc_upper
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_2_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_2_defaults] \
    [list w $cc_side l $cc_side nx 1 ny 1]]
box values [expr {$cc_side / 2.0 - 0.945}]um -[expr {$cc_side / 2.0 + 0.5}]um [expr {$cc_side / 2.0 + 2.0}]um [expr {$cc_side / 2.0 + 0.5}]um
erase

# Lower plate with its top-plate contacts in one strip at the left edge, and the upper plate
# stacked 0.08 um right of that strip, because Magic keeps via3 that far off the upper MIM.
# The upper plate thus overhangs the lower one by 0.6 um on the right. The generator draws
# the upper MIM 1.345 um left of its cell's origin.
load cc_plate
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cc_side l $cc_side nx 1 ny 1 ccov +1]]
set cc_x [expr {$cc_side / 2.0 + 0.93}]
set cc_y [expr {$cc_side / 2.0 + 0.2}]
box values [expr {$cc_side / 2.0 - 0.5}]um -${cc_y}um [expr {$cc_x + 0.1}]um ${cc_y}um
erase m4
erase via3
rect m3 -$cc_x -$cc_y $cc_x $cc_y
set cc_upper_x -0.13
place cc_upper [expr {$cc_upper_x + 1.345}] 0

load pad_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $pad_side l $pad_side nx 1 ny 1]]

load rb
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $rb_l nx 1 m 1 guard 0]]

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

            # extend the gate stubs to vg_cg and the source risers to rfin
            foreach dx $geo(unit_main,gtop) {
                rect m2 [expr {$x + $dx - 0.14}] [expr {$stub_top - 0.1}] [expr {$x + $dx + 0.14}] [lindex $bus(vg_cg_top) 1]
            }
            foreach dx $geo(unit_main,gbot) {
                rect m2 [expr {$x + $dx - 0.14}] [lindex $bus(vg_cg_bot) 0] [expr {$x + $dx + 0.14}] [expr {$stub_bot + 0.1}]
            }
            foreach dx $geo(unit_main,up) {
                rect m2 [expr {$x + $dx - 0.14}] [expr {$riser_top - 0.1}] [expr {$x + $dx + 0.14}] [expr {[lindex [lower rfin] 1] + 0.1}]
            }

            land unit_main $x up {*}[lower rfin]
            land unit_main $x gtop {*}[inner vg_cg_top]
            land unit_main $x down {*}[inner ncg_main]
            land unit_main $x gbot {*}[inner vg_cg_bot]
        }
        B {
            place unit_main $x 0
            land unit_main $x up {*}[inner vss_main]
            land unit_main $x gtop {*}[inner gcs_top] m4
            land unit_main $x down {*}[upper nx]
            land unit_main $x gbot {*}[inner gcs_bot] m4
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
set bh [expr {$geo(bsink,half) + 0.7}]
foreach side {p n} k {0 1} {
    set gx0 [expr {$ring_x0 + $geo(bsink,half) + 0.7 + $k * ($bsink_group + 4.0)}]
    set fx [expr {$gx0 + $bsink_group / 2.0 - $bsink_pitch / 2.0}]
    set buffer_x($side) [list $gx0 [expr {$gx0 + $bsink_group - $bsink_pitch}] $fx]
    place follower $fx $follower_y
    land follower $fx up {*}[lower vdd]
    land follower $fx gtop {*}[inner in_top]
    land follower $fx down {*}[upper out]
    land follower $fx gbot {*}[inner in_bot]

    # body ring on the output, deep n-well ring on vdd
    set fh [expr {$geo(follower,half) + 0.8}]
    set ring_top [expr {$follower_y + $geo(follower,top) + 0.6}]
    set ring_bot [expr {$follower_y + $geo(follower,bottom) - 0.7}]
    tap_ring [expr {$fx - $fh}] $ring_bot [expr {$fx + $fh}] $ring_top p $body_tap_pitch
    deep_nwell [expr {$fx - $fh - 1.6}] [expr {$ring_bot - 1.6}] [expr {$fx + $fh + 1.6}] [expr {$ring_top + 1.6}]
    foreach sx [list [expr {$fx - $fh}] [expr {$fx + $fh}]] {
        rect via1 [expr {$sx - 0.13}] [expr {$ring_bot - 0.1}] [expr {$sx + 0.13}] [expr {$ring_bot + 0.4}]
        rect m1 [expr {$sx - 0.13}] [expr {$ring_bot - 0.2}] [expr {$sx + 0.13}] [expr {$ring_bot + 0.5}]
        rect m2 [expr {$sx - 0.14}] [expr {[lindex [upper out] 0] - 0.1}] [expr {$sx + 0.14}] [expr {$ring_bot + 0.6}]
        via2 $sx {*}[upper out]
    }
    set nwell_x [expr {$fx - $fh - 1.6 - 0.03}]
    set nwell_top [expr {$ring_top + 1.6 + 0.03}]
    rect m1 [expr {$nwell_x - 0.13}] [expr {$nwell_top - 1.2}] [expr {$nwell_x + 0.13}] [expr {$nwell_top - 0.4}]
    rect via1 [expr {$nwell_x - 0.13}] [expr {$nwell_top - 1.1}] [expr {$nwell_x + 0.13}] [expr {$nwell_top - 0.5}]
    rect m2 [expr {$nwell_x - 0.14}] [expr {$nwell_top - 1.2}] [expr {$nwell_x + 0.14}] [expr {[lindex [lower vdd] 1] + 0.1}]
    via2 $nwell_x {*}[lower vdd]

    for {set i 0} {$i < $buffer_sink_units} {incr i} {
        set x [expr {$gx0 + $i * $bsink_pitch}]
        place bsink $x $bsink_y
        land bsink $x up {*}[lower out]
        land bsink $x gtop {*}[inner vb_buf_top]
        land bsink $x down {*}[inner vss_bottom]
        land bsink $x gbot {*}[inner vb_buf_bot]
    }
    tap_ring [expr {$gx0 - $bh}] [expr {$bsink_y + $geo(bsink,bottom) - 0.7}] \
        [expr {$gx0 + $bsink_group - $bsink_pitch + $bh}] [expr {$bsink_y + $geo(bsink,top) + 0.6}]
}
lassign $buffer_x(p) gx0 gx1 fx_p
lassign $buffer_x(n) hx0 hx1 fx_n

# coupling capacitor right of the main row, in two rows around the gcs buses
set load_half [expr {($load_count * 2.85 + ($load_count - 1) * 0.48) / 2.0 + 0.565}]
set cc_x0 [expr {max($bus_x1, $load_xc + $load_half, $hx1 + $bh) + 1.5}]
set cc_pitch_x [expr {2 * $cc_x + 1.2}]
set cc_gap 2.0
set plates {}
for {set i 0} {$i < $cc_plates} {incr i} {
    set x [expr {$cc_x0 + $cc_x + ($i % $cc_columns) * $cc_pitch_x}]
    set y [expr {($i / $cc_columns ? -1 : 1) * ($cc_gap / 2.0 + $cc_y)}]
    place cc_plate $x $y
    lappend plates [list $x $y]
}
set cc_x1 [expr {$cc_x0 + ($cc_columns - 1) * $cc_pitch_x + 2 * $cc_x}]
set cc_top [expr {$cc_gap / 2.0 + 2 * $cc_y}]

# bottom plates joined into one gcs sheet that the gcs buses and the upper-plate ties run into
set tie_gap 1.34
set tie_h 1.6
set sheet_top [expr {$cc_top - 0.2 + $tie_gap + $tie_h + 0.12}]
rect m3 $cc_x0 -$sheet_top $cc_x1 $sheet_top

# Tie each upper top plate down to the sheet beyond the outer edge of its row, clear of rfin.
# Magic keeps m4 of another net 1.34 um off the upper MIM.
set tie_half [expr {$cc_side / 2.0 - 1.0}]
foreach plate $plates {
    lassign $plate x y
    set side [expr {$y > 0 ? 1 : -1}]
    set xc [expr {$x + $cc_upper_x}]
    set edge [expr {$y + $side * $cc_side / 2.0}]
    set near [expr {$edge + $side * ($tie_gap - 0.1)}]
    set far [expr {$edge + $side * ($tie_gap + $tie_h + 0.1)}]
    plane_tie $xc [expr {min($near, $far)}] [expr {max($near, $far)}] $tie_half
    set near [expr {$edge - $side * 1.0}]
    set far [expr {$edge + $side * ($tie_gap + $tie_h + 0.12)}]
    rect m5 [expr {$xc - $tie_half - 0.12}] [expr {min($near, $far)}] [expr {$xc + $tie_half + 0.12}] [expr {max($near, $far)}]
}

# top plates joined on m4 across both gaps, fed from the rfin bus
set top_x0 [expr {-$cc_side / 2.0 - 0.535}]
set top_x1 [expr {$cc_side / 2.0 - 0.925}]
set top_y [expr {$cc_side / 2.0 - 0.195}]
foreach plate $plates {
    lassign $plate x y
    if {$x + $cc_pitch_x < $cc_x1} {
        rect m4 [expr {$x + $top_x1 - 1.0}] [expr {$y - 5.0}] [expr {$x + $cc_pitch_x + $top_x0 + 1.0}] [expr {$y + 5.0}]
    }
    if {$y > 0} {
        rect m4 [expr {$x - 5.0}] [expr {-$y + $top_y - 1.0}] [expr {$x + 5.0}] [expr {$y - $top_y + 1.0}]
    }
}
# Feed rfin into the first plate along the upper half of its contact strip. Magic's resistance
# extraction runs the current along the strip at the contact's resistance, 35 ohm from a feed
# only as wide as the bus.
lassign [lindex $plates 0] x y
lassign $bus(rfin) r0 r1
rect m4 [expr {$bus_x1 - 3.0}] $r0 [expr {$x + $top_x0 + 1.0}] [expr {$y + $cc_side / 2.0}]

# stack both ends of a narrow resistor up to m3
proc res_ends {x y pad} {
    foreach end {-1 1} {
        set ye [expr {$y + $end * $pad}]
        rect m1 [expr {$x - 0.3}] [expr {$ye - 0.8}] [expr {$x + 0.3}] [expr {$ye + 0.8}]
        rect m2 [expr {$x - 0.3}] [expr {$ye - 0.8}] [expr {$x + 0.3}] [expr {$ye + 0.8}]
        rect via1 [expr {$x - 0.13}] [expr {$ye - 0.6}] [expr {$x + 0.13}] [expr {$ye + 0.6}]
        rect m3 [expr {$x - 0.3}] [expr {$ye - 0.8}] [expr {$x + 0.3}] [expr {$ye + 0.8}]
        rect via2 [expr {$x - 0.14}] [expr {$ye - 0.6}] [expr {$x + 0.14}] [expr {$ye + 0.6}]
    }
}

# R_B from the gcs sheet up to vb_cs, right of the coupling capacitor
set rb_pad [expr {($rb_l - 0.16) / 2.0 + 1.1}]
set rb_x [expr {$cc_x1 + 2.0}]
set rb_y [expr {$rb_pad + 0.5}]
place rb $rb_x $rb_y
res_ends $rb_x $rb_y $rb_pad
rect m3 [expr {$cc_x1 - 1.0}] [expr {$rb_y - $rb_pad - 0.8}] [expr {$rb_x + 0.3}] [expr {$rb_y - $rb_pad + 0.8}]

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

# The gcs buses run on m4, where the risers that cross them couple less, and step down to m3
# at the end of the row to meet the coupling capacitor's bottom plates.
foreach name {gcs_top gcs_bot} {
    lassign $bus($name) y0 y1
    rect m4 $bus_x0 $y0 $bus_x1 $y1
    rect m3 [expr {$bus_x1 - 3.0}] $y0 [expr {$cc_x0 + 1.0}] $y1
    via3 [expr {$bus_x1 - 2.9}] [expr {$y0 + 0.2}] [expr {$bus_x1 - 0.2}] [expr {$y1 - 0.2}]
}
hbus vss_main [lindex $spine_vss 0] $bus_x1
hbus rfin $bus_x0 $bus_x1
hbus ncg_main $bus_x0 $bus_x1
hbus nx $bus_x0 $bus_x1
hbus vb_casc_top [lindex $spine_vb_casc 0] [expr {$casc_x1 + 0.3}]
hbus vb_casc_bot [lindex $spine_vb_casc 0] [expr {$casc_x1 + 0.3}]
hbus ncs $bus_x0 $bus_x1
# the outp follower's gate strap lands on this bus, so it reaches the follower however long the rows are
hbus ncg_load [expr {min($load_xc - $load_half, $fx_p - 1.5)}] [expr {max($load_xc + $load_half, $fx_p + 1.5)}]
hbus vdd [expr {min($load_xc - $load_half, $gx0 - $bh)}] [expr {max($load_xc + $load_half, $hx1 + $bh)}]
hbus vb_sink [expr {$sink_x0 - 1.0}] [expr {$sink_x1 + 1.0}]
hbus vss_top [lindex $spine_vss 0] [expr {$sink_x1 + 1.0}]
hbus vb_buf_top [expr {$gx0 - $bh}] [expr {$hx1 + $bh}]
hbus vb_buf_bot [expr {$gx0 - $bh}] [expr {$hx1 + $bh}]
hbus vss_bottom [lindex $spine_vss 0] [expr {$hx1 + $bh}]
set fh [expr {$geo(follower,half) + 0.3}]
foreach name {in_top in_bot} {
    lassign $bus($name) y0 y1
    rect m3 [expr {$fx_p - $fh}] $y0 [expr {$fx_p + $fh}] $y1
    rect m3 [expr {$fx_n - $fh}] $y0 [expr {$fx_n + $fh}] $y1
}
lassign $bus(out) y0 y1
rect m3 [expr {$gx0 - $bh}] $y0 [expr {$gx1 + $bh}] $y1
rect m3 [expr {$hx0 - $bh}] $y0 [expr {$hx1 + $bh}] $y1

# rfin onto m4 at the coupling capacitor end
lassign $bus(rfin) y0 y1
via3 [expr {$bus_x1 - 2.9}] [expr {$y0 + 0.3}] [expr {$bus_x1 - 0.5}] [expr {$y1 - 0.3}]

# ncg from the CG drains to the load row over the cascode row, then to the outp follower
set strap_x [expr {$pad_x + 8.0}]
set ncg_straps {}
while {$strap_x < $bus_x1 - 2.0} {
    if {abs($strap_x - $fx_n) > 6.0} {
        lappend ncg_straps $strap_x
        rect m4 [expr {$strap_x - 1.0}] [lindex $bus(ncg_load) 0] [expr {$strap_x + 1.0}] [lindex $bus(ncg_main) 1]
        foreach name {ncg_main ncg_load} {
            lassign [inner $name] r0 r1
            via3 [expr {$strap_x - 0.8}] $r0 [expr {$strap_x + 0.8}] $r1
        }
    }
    set strap_x [expr {$strap_x + 20.0}]
}

# follower gates from ncg and ncs, top and bottom gate buses joined on the same strap
foreach {from fx} [list ncg_load $fx_p ncs $fx_n] {
    rect m4 [expr {$fx - 1.0}] [lindex $bus(in_bot) 0] [expr {$fx + 1.0}] [lindex $bus($from) 1]
    foreach name [list $from in_top in_bot] {
        lassign [inner $name] r0 r1
        via3 [expr {$fx - 0.8}] $r0 [expr {$fx + 0.8}] $r1
    }
}

# buffer sink gate buses joined at both ends of each group
foreach x [list [expr {$gx0 - $bh + 0.6}] [expr {$gx1 + $bh - 0.6}] [expr {$hx0 - $bh + 0.6}] [expr {$hx1 + $bh - 0.6}]] {
    rect m4 [expr {$x - 0.5}] [lindex $bus(vb_buf_bot) 0] [expr {$x + 0.5}] [lindex $bus(vb_buf_top) 1]
    foreach name {vb_buf_top vb_buf_bot} {
        lassign [inner $name] r0 r1
        via3 [expr {$x - 0.3}] $r0 [expr {$x + 0.3}] $r1
    }
}

# vss spine on m4 with every ring and vss bus tied to it
set sx [expr {([lindex $spine_vss 0] + [lindex $spine_vss 1]) / 2.0}]
rect m4 {*}[lindex $spine_vss 0] [lindex $bus(vss_bottom) 0] {*}[lindex $spine_vss 1] [lindex $bus(vss_top) 1]
foreach name {vss_top vss_main vss_bottom} {
    lassign [inner $name] r0 r1
    via3 [expr {[lindex $spine_vss 0] + 0.3}] $r0 [expr {[lindex $spine_vss 1] - 0.3}] $r1
}
foreach {ring_x ring_y} [list $ring_x0 0 $ring_x0 $casc_y [expr {$sink_x0 - 0.7}] $sink_y [expr {$gx0 - $bh}] $bsink_y] {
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

# Squarer below the coupling capacitor. Its two capacitors are cc_plate copies, the one on
# outn mirrored, with the upper plates tied down beyond the outer edges. The m5 ties keep
# 1.6 um off the vss plane, and vdd_sq and the output tracks keep 1.34 um off the MIMs.
puts "drawing the squarer"
set sq_edge [expr {$cc_side / 2.0 + $cc_upper_x}]
set sq_tie [expr {$tie_gap + $tie_h + 0.12}]
set sqn_x [expr {$bus_x1 + 1.7 + $sq_tie + $sq_edge}]
set sqp_x [expr {$sqn_x + $cc_pitch_x}]
set sq_axis [expr {($sqn_x + $sqp_x) / 2.0}]
set sq_cap_y [expr {[lindex $bus(vdd_sq) 0] - 1.84 - $cc_side / 2.0}]
place cc_plate $sqn_x $sq_cap_y h
place cc_plate $sqp_x $sq_cap_y
set sq_drop {}
foreach x [list $sqn_x $sqp_x] side {-1 1} {
    set edge [expr {$x + $side * $sq_edge}]
    set tie_x [expr {$edge + $side * ($tie_gap + $tie_h / 2.0)}]
    plane_tie $tie_x [expr {$sq_cap_y - $tie_half - 0.1}] [expr {$sq_cap_y + $tie_half + 0.1}] [expr {$tie_h / 2.0}]
    set near [expr {$edge - $side * 1.0}]
    set far [expr {$edge + $side * $sq_tie}]
    rect m5 [expr {min($near, $far)}] [expr {$sq_cap_y - $tie_half - 0.12}] [expr {max($near, $far)}] [expr {$sq_cap_y + $tie_half + 0.12}]
    rect m3 [expr {min($x, $far)}] [expr {$sq_cap_y - $cc_y}] [expr {max($x, $far)}] [expr {$sq_cap_y + $cc_y}]
    lappend sq_drop $tie_x
}

# gate nodes down to the tie sheets on m2, under vdd_sq and the output tracks
set tab_top [expr {[lindex $bus(vdd_sq) 0] - 0.5}]
foreach x $sq_drop name {sqn sqp} {
    rect m3 [expr {$x - 0.8}] [expr {$sq_cap_y + $tie_half}] [expr {$x + 0.8}] $tab_top
    rect m2 [expr {$x - 0.3}] [expr {$tab_top - 1.0}] [expr {$x + 0.3}] [expr {[lindex $bus($name) 1] - 0.1}]
    via2 $x [expr {$tab_top - 0.9}] [expr {$tab_top - 0.1}] 0.3
    via2 $x {*}[inner $name] 0.3
}

# pair between dummies, then the diode, in one n-well ring on vdd
set sq_x0 [expr {[lindex $sq_drop 0] + 3.0}]
set i 0
foreach unit $sq_order {
    set x [expr {$sq_x0 + $i * $sq_pitch}]
    if {$unit eq "D"} {
        place sq_dummy $x $sq_y
        rect m1 [expr {$x - $geo(sq_dummy,half)}] [expr {$sq_y + $geo(sq_dummy,top)}] \
            [expr {$x + $geo(sq_dummy,half)}] [expr {$sq_y + $ring_gap}]
    } else {
        place sq_unit $x $sq_y
        land sq_unit $x up {*}[inner ncs_sq]
        land sq_unit $x down {*}[inner vdd_sq]
        land sq_unit $x gbot {*}[inner [expr {$unit eq "A" ? "sqp" : "sqn"}]]
    }
    incr i
}
set sq_x1 [expr {$sq_x0 + ($i - 1) * $sq_pitch}]
set diode_x [expr {$sq_x1 + $geo(sq_unit,half) + 1.0 + $geo(sq_diode,half)}]
place sq_diode $diode_x $sq_y
land sq_diode $diode_x up {*}[inner ncs_sq]
land sq_diode $diode_x gtop {*}[inner ncs_sq]
land sq_diode $diode_x down {*}[inner vdd_sq]
set sq_ring_x0 [expr {$sq_x0 - $geo(sq_unit,half) - 0.7}]
set sq_ring_x1 [expr {$diode_x + $geo(sq_diode,half) + 0.7}]
tap_ring $sq_ring_x0 [expr {$sq_y - $ring_gap}] $sq_ring_x1 [expr {$sq_y + $ring_gap}] n
rect nwell [expr {$sq_ring_x0 - 0.6}] [expr {$sq_y - $ring_gap - 0.6}] [expr {$sq_ring_x1 + 0.6}] [expr {$sq_y + $ring_gap + 0.6}]
set y [expr {$sq_y - $ring_gap}]
lassign [inner vdd_sq] r0 r1
foreach x [list $sq_ring_x0 $sq_ring_x1] {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.14}] [expr {$r1 - $land_len - 0.05}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    via2 $x [expr {$r1 - $land_len}] $r1
}

# coupling resistors right of the capacitors, tops on their gate buses, bottoms joined on vb_sq
set sq_pad [expr {($sq_res_l - 0.16) / 2.0 + 1.1}]
set res_top [expr {[lindex $bus(vdd_sq) 0] - 0.8}]
set res_y [expr {$res_top - $sq_pad}]
set res_bot [expr {$res_y - $sq_pad}]
set res_x [list [expr {[lindex $sq_drop 1] + 3.0}] [expr {[lindex $sq_drop 1] + 6.0}]]
foreach x $res_x name {sqn sqp} {
    place sq_res $x $res_y
    res_ends $x $res_y $sq_pad
    rect m3 [expr {$x - 0.3}] $res_top [expr {$x + 0.3}] [lindex $bus($name) 1]
}
set vb_sq_x [expr {[lindex $res_x 1] + 2.5}]
rect m3 [expr {[lindex $res_x 0] - 0.3}] [expr {$res_bot - 0.4}] [expr {$vb_sq_x + 0.4}] [expr {$res_bot + 0.4}]
rect m3 [expr {$vb_sq_x - 0.4}] [expr {$res_bot - 0.4}] [expr {$vb_sq_x + 0.4}] [lindex $bus(ncs_sq) 1]

# squarer cascode and sink in their own p-tap ring
set stack_x [expr {$vb_sq_x + 4.5}]
set vb_casc_x [expr {$stack_x + 2.6}]
place sq_cascode $stack_x $sq_cascode_y
place sq_sink $stack_x $sq_sink_y
land sq_cascode $stack_x up {*}[inner vb_sq_cascode]
land sq_cascode $stack_x gtop {*}[inner vb_casc_cascode]
land sq_sink $stack_x gbot {*}[inner vb_cs_sink]
rect m2 [expr {$stack_x - 0.38}] [expr {$sq_jog_y - 0.14}] [expr {$stack_x + 0.38}] [expr {$sq_jog_y + 0.14}]
set ring_bot [expr {$sq_sink_y - 3.0}]
tap_ring [expr {$stack_x - 2.0}] $ring_bot [expr {$stack_x + 2.0}] [expr {$sq_cascode_y + 2.0}]
rect m2 [expr {$stack_x + 0.1}] [expr {[lindex $bus(vss_strap) 1] - 0.1}] [expr {$stack_x + 1.0}] [expr {$ring_bot - 0.3}]
set x [expr {$stack_x - 2.0}]
rect m1 [expr {$x - 0.13}] [expr {$ring_bot - 0.5}] [expr {$x + 0.13}] [expr {$ring_bot + 0.2}]
rect via1 [expr {$x - 0.13}] [expr {$ring_bot - 0.4}] [expr {$x + 0.13}] [expr {$ring_bot + 0.1}]
rect m2 [expr {$x - 0.14}] [lindex $bus(vss_strap) 0] [expr {$x + 0.14}] [expr {$ring_bot + 0.2}]

# vss strap along the bottom edge from the lower vss bus
set x [expr {$hx1 + $bh}]
lassign $bus(vss_bottom) y0 y1
rect m3 $x $y0 [expr {$x + 4.0}] $y1
rect m2 [expr {$x + 1.0}] [lindex $bus(vss_strap) 0] [expr {$stack_x + 2.3}] [lindex $bus(vss_strap) 1]
via2 [expr {$x + 2.5}] [expr {$y0 + 0.1}] [expr {[lindex $bus(vss_strap) 1] - 0.1}] 1.0

# squarer buses
lassign $bus(vdd_sq) y0 y1
rect m3 [expr {$bus_x1 - 3.0}] $y0 [expr {$sq_ring_x1 + 0.3}] $y1
lassign $bus(ncs_sq) y0 y1
rect m3 [expr {$bus_x1 - 3.0}] $y0 [expr {$sq_x1 - $sq_pitch + $geo(sq_unit,half) + 0.2}] $y1
rect m3 [expr {$diode_x - $geo(sq_diode,half) - 0.2}] $y0 [expr {$vb_sq_x + 0.4}] $y1
lassign $bus(sqp) y0 y1
rect m3 [expr {$sq_ring_x0 - 0.3}] $y0 [expr {[lindex $res_x 1] + 0.3}] $y1
lassign $bus(sqn) y0 y1
rect m3 [expr {[lindex $sq_drop 0] - 0.6}] $y0 [expr {[lindex $res_x 0] + 0.3}] $y1
lassign $bus(vb_casc_sq) y0 y1
rect m3 [expr {$bus_x1 - 0.6}] $y0 [expr {$vb_casc_x + 0.4}] $y1
rect m3 [expr {$vb_casc_x - 0.4}] [lindex $bus(vb_casc_cascode) 0] [expr {$vb_casc_x + 0.4}] $y1
lassign $bus(vb_sq_cascode) y0 y1
rect m3 [expr {$vb_sq_x - 0.4}] $y0 [expr {$stack_x + 0.06}] $y1
lassign $bus(vb_casc_cascode) y0 y1
rect m3 [expr {$stack_x - 0.06}] $y0 [expr {$vb_casc_x + 0.4}] $y1

# ncs down to the squarer on m4
set x [expr {$bus_x1 - 2.5}]
rect m4 [expr {$x - 0.4}] [lindex $bus(ncs_sq) 0] [expr {$x + 0.4}] [lindex $bus(ncs) 1]
foreach name {ncs ncs_sq} {
    lassign [inner $name] r0 r1
    via3 [expr {$x - 0.3}] $r0 [expr {$x + 0.3}] $r1
}

# vb_casc from the end of its upper bus over the padding capacitor on m4, along nx on m3, then down on m4
lassign $bus(vb_casc_top) y0 y1
set x [expr {$casc_x1 + 0.3}]
via3 [expr {$x - 0.8}] [expr {$y0 + 0.1}] [expr {$x - 0.2}] [expr {$y1 - 0.1}]
rect m4 [expr {$x - 0.9}] $y0 [expr {$pad_x + 5.6}] $y1
via3 [expr {$pad_x + 4.6}] [expr {$y0 + 0.1}] [expr {$pad_x + 5.5}] [expr {$y1 - 0.1}]
rect m3 [expr {$pad_x + 4.5}] $y0 [expr {$bus_x1 + 0.1}] $y1
via3 [expr {$bus_x1 - 0.5}] [expr {$y0 + 0.1}] [expr {$bus_x1 - 0.1}] [expr {$y1 - 0.1}]
lassign [inner vb_casc_sq] r0 r1
via3 [expr {$bus_x1 - 0.5}] $r0 [expr {$bus_x1 - 0.1}] $r1
rect m4 [expr {$bus_x1 - 0.6}] [expr {$r0 - 0.1}] $bus_x1 $y1

# vb_cs from the top of R_B down the right edge on m4
set y [expr {$rb_y + $rb_pad}]
set x [expr {$cc_x1 + 0.8}]
rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] $rb_x [expr {$y + 0.4}]
via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
rect m4 [expr {$x - 0.4}] [lindex $bus(vb_cs_sink) 0] [expr {$x + 0.4}] [expr {$y + 0.4}]
lassign [inner vb_cs_sink] r0 r1
via3 [expr {$x - 0.3}] $r0 [expr {$x + 0.3}] $r1
rect m3 [expr {$stack_x - 0.54}] [lindex $bus(vb_cs_sink) 0] [expr {$x + 0.4}] [lindex $bus(vb_cs_sink) 1]

# Route outp and outn on m4 above the out bus, below the follower straps, then up past the
# buffers and along vdd_sq into the upper plates' inner corners. The outp route is the outer
# one of the pair, so the two never cross. KLayout counts each route as part of its MIM's
# bottom plate and keeps the two 1.2 um apart, so both run along the edges of vdd_sq.
set track_w 0.4
lassign $bus(out) o0 o1
set o_mid [expr {($o0 + $o1) / 2.0}]
lassign $bus(vdd_sq) v0 v1
set feed_y [expr {$sq_cap_y + $cc_side / 2.0 - 0.6}]
foreach tap [list [expr {$gx1 + $bh - 1.2}] [expr {$hx0 - $bh + 1.2}]] \
        rise [list [expr {$hx1 + $bh + 1.5}] [expr {$hx1 + $bh + 3.5}]] \
        low [list [expr {$o1 + 1.7}] $o1] \
        high [list [expr {$v1 - $track_w}] [expr {$v0 - 0.1}]] \
        feed [list [expr {$sq_axis + 2.3}] [expr {$sq_axis - 2.3}]] {
    via3 [expr {$tap - 0.4}] [expr {$o_mid + 0.3}] [expr {$tap + 0.4}] [expr {$o1 - 0.2}]
    rect m4 [expr {$tap - 0.5}] [expr {$o_mid + 0.2}] [expr {$tap + 0.5}] [expr {$low + $track_w}]
    rect m4 [expr {$tap - 0.5}] $low [expr {$rise + $track_w / 2.0}] [expr {$low + $track_w}]
    rect m4 [expr {$rise - $track_w / 2.0}] $low [expr {$rise + $track_w / 2.0}] [expr {$high + $track_w}]
    rect m4 [expr {$rise - $track_w / 2.0}] $high [expr {$feed + 0.6}] [expr {$high + $track_w}]
    rect m4 [expr {$feed - 0.6}] $feed_y [expr {$feed + 0.6}] [expr {$high + $track_w}]
}

# vss plane on m5 from the main row down to the buffer sinks
puts "drawing the vss plane"
set plane_x0 0.0
set plane_y0 [expr {[lindex $bus(vss_bottom) 0] - 0.3}]
set plane_y1 [expr {[lindex $bus(vss_main) 1] + 0.05}]
rect m5 $plane_x0 $plane_y0 $bus_x1 $plane_y1

# Open the plane over the gcs buses, leaving bridges across them every 20 um for the CS
# current, and over the ncg and follower gate straps.
foreach name {gcs_top gcs_bot} {
    lassign $bus($name) y0 y1
    for {set x $bus_x0} {$x < $bus_x1} {set x [expr {$x + 20.0}]} {
        box values ${x}um [expr {$y0 - 0.8}]um [expr {min($x + 18.4, $bus_x1 + 0.1)}]um [expr {$y1 + 0.8}]um
        erase m5
    }
}
foreach x $ncg_straps {
    box values [expr {$x - 1.8}]um [lindex $bus(ncg_load) 0]um [expr {$x + 1.8}]um [lindex $bus(ncg_main) 0]um
    erase m5
}
foreach x [list $fx_p $fx_n] from {ncg_load ncs} {
    box values [expr {$x - 1.8}]um [expr {[lindex $bus(in_bot) 0] - 0.8}]um [expr {$x + 1.8}]um [expr {[lindex $bus($from) 1] + 0.8}]um
    erase m5
}
foreach name {vss_main vss_bottom} x1 [list $bus_x1 [expr {$hx1 + $bh}]] {
    lassign $bus($name) y0 y1
    for {set x [expr {[lindex $spine_vss 1] + 3.0}]} {$x < $x1 - 2.0} {set x [expr {$x + 12.0}]} {
        plane_tie $x $y0 $y1
    }
}

# ports, with rfin at the coupling capacitor, the outputs under their followers and vss in the middle of the plane
puts "labelling ports"
proc bus_label {name port x0 x1} {
    global bus
    lassign [inner $name] y0 y1
    port_label $port m3 $x0 $y0 $x1 $y1
}
lassign [inner rfin] y0 y1
port_label rfin m4 [expr {$bus_x1 - 2.0}] $y0 [expr {$bus_x1 - 0.5}] $y1
bus_label vg_cg_top vg_cg 5.5 7.0
set y [expr {$rb_y + $rb_pad}]
port_label vb_cs m3 [expr {$rb_x - 0.2}] [expr {$y - 0.6}] [expr {$rb_x + 0.2}] [expr {$y + 0.6}]
bus_label vb_sink vb_sink [expr {$sink_x0 - 0.9}] [expr {$sink_x0 + 0.5}]
bus_label vb_casc_top vb_casc 5.5 7.0
set x [expr {($gx1 + $hx0) / 2.0}]
bus_label vb_buf_top vb_buf [expr {$x - 0.7}] [expr {$x + 0.7}]
bus_label out outp [expr {$fx_p - 0.7}] [expr {$fx_p + 0.7}]
bus_label out outn [expr {$fx_n - 0.7}] [expr {$fx_n + 0.7}]
bus_label vdd vdd [expr {$load_xc - 1.0}] [expr {$load_xc + 1.0}]
set y [expr {([lindex $bus(vdd) 0] + [lindex $bus(vdd) 1]) / 2.0}]
port_label vss m5 [expr {$load_xc - 1.0}] [expr {$y - 1.0}] [expr {$load_xc + 1.0}] [expr {$y + 1.0}]

# write the cells and a GDS copy
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core %.1f x %.1f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
writeall force
gds write aitenna_core
puts "wrote build/layout/aitenna_core.mag and aitenna_core.gds"
quit -noprompt
