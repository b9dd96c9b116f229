# Aitenna bias layout

# mirror fingers of 20/1 um a drain strip of two fingers, by output
set mirror_pg {ng 1 pg 1 nsk 5 nbf 14 vb_cs 21 vb_casc 3}
set mirror_pl {pl 6 ncg 22}
set mirror_w 20.0
set mirror_l 1.0

# constant-gm row in single fingers of 10/0.5 um: A = MN1, B = MN2, L = MNL, D = dummy
set cgm_order DBBBBALBBBBBBBBLABBBBD

# replica row in the core's 4/0.15 um units: C = CS, A = cascode, G = CG, D = dummy
set replica_order DCCCAAACCCD

# filter plates, side in um and count, as in the leaf schematic
set plates {vg_cg {24.0 9} vb_sink {25.5 4} vb_buf {25.5 4} vb_cs {20.0 4} vb_casc {20.0 4}}
set plate_rows {{vg_cg} {vb_sink vb_buf} {vb_cs vb_casc}}

# floorplan in um
set level_h 0.8
set level_pitch 1.2
set via_len 1.22
set left 3.0
set tap_pitch 3.0

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain bias_*.mag aitenna_biasgen.*] {file delete $old}
cellname rename (UNNAMED) aitenna_biasgen
drc off

# paint a rectangle given in um on the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} {set $v [format %.3f [expr {round([set $v] / 0.005) * 0.005}]]}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# place a cell with its origin at (x, y)
proc place {cell x y} {
    set x [format %.3f [expr {round($x / 0.005) * 0.005}]]
    set y [format %.3f [expr {round($y / 0.005) * 0.005}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# m3 to m4 via with its landing pads
proc via3 {x y} {
    rect m3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap ring with m1 over it, contacted by single cuts every tap_pitch, as in the core.
proc tap_ring {x0 y0 x1 y1 kind} {
    global tap_pitch
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect m1 [expr {$a0 - 0.115}] [expr {$b0 - 0.115}] [expr {$a1 + 0.115}] [expr {$b1 + 0.115}]
        set length [expr {($a1 - $a0) + ($b1 - $b0)}]
        set count [expr {max(1, int(($length - 0.77) / $tap_pitch))}]
        set step [expr {($length - 0.77) / $count}]
        for {set k 0} {$k <= $count} {incr k} {
            set f [expr {0.3 + $k * $step}]
            if {$b0 == $b1} {
                set c [list [expr {$a0 + $f}] [expr {$b0 - 0.085}] [expr {$a0 + $f + 0.17}] [expr {$b0 + 0.085}]]
                set l [list [expr {$a0 + $f - 0.085}] [expr {$b0 - 0.085}] [expr {$a0 + $f + 0.255}] [expr {$b0 + 0.085}]]
            } else {
                set c [list [expr {$a0 - 0.085}] [expr {$b0 + $f}] [expr {$a0 + 0.085}] [expr {$b0 + $f + 0.17}]]
                set l [list [expr {$a0 - 0.085}] [expr {$b0 + $f - 0.085}] [expr {$a0 + 0.085}] [expr {$b0 + $f + 0.255}]]
            }
            rect $cont {*}$c
            rect mcon {*}$c
            rect li {*}$l
        }
    }
}

# Draw one transistor from the kit's generator with poly, li and m1 bars across its gate heads.
# Strips lie at x = x0 + k dx, the kit's finger pitch; geo keeps them for the risers.
proc device {name type w l nf topc botc {dummy 0}} {
    global geo
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc min_allc 0]]
    set pmos [string match pfet* $type]
    set he [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set dx [expr {2 * $he + 0.29}]
    set yo [expr {($botc - $topc) * ($pmos ? 0.18 : 0.155)}]
    set hw [expr {$w / 2.0}]
    set yh [expr {$hw + ($pmos ? 0.32 : 0.275)}]
    set hh [expr {max($l, 0.33) / 2.0}]
    set x0 [expr {-$nf * $dx / 2.0}]
    foreach side {1 -1} on [list $topc $botc] {
        if {!$on} continue
        set yc [expr {$yo + $side * $yh}]
        rect poly [expr {$x0 + $dx / 2.0 - $hh}] [expr {$yc - 0.165}] [expr {-$x0 - $dx / 2.0 + $hh}] [expr {$yc + 0.165}]
        rect li [expr {$x0 + $dx / 2.0 - $hh}] [expr {$yc - 0.085}] [expr {-$x0 - $dx / 2.0 + $hh}] [expr {$yc + 0.085}]
        rect m1 [expr {$x0 - 0.16}] [expr {$yc - ($side > 0 ? 0.115 : 0.145)}] [expr {-$x0 + 0.16}] [expr {$yc + ($side > 0 ? 0.145 : 0.115)}]
        set geo($name,gate,$side) $yc
    }
    if {$dummy} {
        # tie every strip and the gate together on m1
        set side [expr {$topc ? 1 : -1}]
        rect m1 [expr {$x0 - 0.13}] [expr {$yo - 0.07}] [expr {-$x0 + 0.13}] [expr {$yo + 0.07}]
        rect m1 [expr {$x0 - 0.13}] [expr {min($yo, $yo + $side * $yh)}] [expr {$x0 + 0.13}] [expr {max($yo, $yo + $side * $yh)}]
    }
    set geo($name,strips) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $dx}]
        rect m1 [expr {$x - 0.13}] [expr {$yo - $hw}] [expr {$x + 0.13}] [expr {$yo + $hw}]
        lappend geo($name,strips) $x
    }
    set geo($name,yo) $yo
    set geo($name,hw) $hw
    set geo($name,half) [expr {-$x0 + 0.16}]
    set geo($name,top) [expr {$yo + ($topc ? $yh + 0.145 : $hw)}]
    set geo($name,bottom) [expr {$yo - ($botc ? $yh + 0.145 : $hw)}]
}

# Bus levels: each is a y range, and each net on a level a segment that grows with its landings.
proc level {name y0} {
    global level_y level_h
    set level_y($name) [list $y0 [expr {$y0 + $level_h}]]
}
proc land2 {lev net x} {
    global level_y land
    lassign $level_y($lev) y0 y1
    rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.1}] [expr {$x + 0.14}] [expr {$y1 - 0.1}]
    lappend land($lev,$net) $x
}

# riser from strip k of a placed device up or down to a level, or to a y when lev is a number
proc strip {cell x y k dir lev net} {
    global geo via_len level_y
    set sx [expr {$x + [lindex $geo($cell,strips) $k]}]
    set yo [expr {$y + $geo($cell,yo)}]
    set hw $geo($cell,hw)
    set len [expr {min($via_len, max(0.26, 2 * $hw - 0.24))}]
    if {[info exists level_y($lev)]} {
        lassign $level_y($lev) l0 l1
    } else {
        set l0 $lev
        set l1 $lev
    }
    if {$dir eq "up"} {
        set v1 [expr {max($yo + $hw - 0.12, $yo + $len / 2.0)}]
        rect via1 [expr {$sx - 0.13}] [expr {$v1 - $len}] [expr {$sx + 0.13}] $v1
        rect m2 [expr {$sx - 0.14}] [expr {$v1 - $len - 0.05}] [expr {$sx + 0.14}] $l1
    } else {
        set v0 [expr {min($yo - $hw + 0.12, $yo - $len / 2.0)}]
        rect via1 [expr {$sx - 0.13}] $v0 [expr {$sx + 0.13}] [expr {$v0 + $len}]
        rect m2 [expr {$sx - 0.14}] $l0 [expr {$sx + 0.14}] [expr {$v0 + $len + 0.05}]
    }
    if {[info exists level_y($lev)]} {land2 $lev $net $sx}
}

# gate stub from the bar on one side, at the x of strip k
proc gate {cell x y k side lev net} {
    global geo level_y
    set sx [expr {$x + [lindex $geo($cell,strips) $k]}]
    set yc [expr {$y + $geo($cell,gate,$side)}]
    lassign $level_y($lev) l0 l1
    if {$side > 0} {
        rect via1 [expr {$sx - 0.13}] [expr {$yc - 0.115}] [expr {$sx + 0.13}] [expr {$yc + 0.145}]
        rect m2 [expr {$sx - 0.14}] [expr {$yc - 0.145}] [expr {$sx + 0.14}] $l1
    } else {
        rect via1 [expr {$sx - 0.13}] [expr {$yc - 0.145}] [expr {$sx + 0.13}] [expr {$yc + 0.115}]
        rect m2 [expr {$sx - 0.14}] $l0 [expr {$sx + 0.14}] [expr {$yc + 0.145}]
    }
    land2 $lev $net $sx
}

# Interleave the drain strips of several outputs, each spread evenly over the row.
proc interleave {counts} {
    set n 0
    foreach {net c} $counts {incr n $c}
    set slots {}
    foreach {net c} $counts {
        for {set k 0} {$k < $c} {incr k} {lappend slots [list [expr {($k + 0.5) * $n / double($c)}] $net]}
    }
    return [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
}

# centroid of each net in a strip order
proc centroids {order} {
    set result {}
    foreach net [lsort -unique $order] {
        set positions [lsearch -all $order $net]
        set sum 0
        foreach i $positions {incr sum $i}
        lappend result $net [format %.2f [expr {double($sum) / [llength $positions]}]]
    }
    return $result
}

# Vertical wires on m4 (and m5 for the filter plates) are kept apart by a search from the left
# end of the range that each may use. A claim is a layer, a y range and a half width.
set verticals {}
proc find_x {a b claims} {
    global verticals
    for {set x $a} {$x <= $b + 1e-6} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach claim $claims {
            lassign $claim layer y0 y1 half
            set gap [expr {$layer eq "m5" ? 1.6 : 0.4}]
            foreach v $verticals {
                lassign $v vl vx vy0 vy1 vh
                if {$vl eq $layer && $vy1 + $gap > $y0 && $vy0 - $gap < $y1 && abs($vx - $x) < $half + $vh + $gap} {
                    set free 0
                }
            }
        }
        if {$free} {
            foreach claim $claims {
                lassign $claim layer y0 y1 half
                lappend verticals [list $layer $x $y0 $y1 $half]
            }
            return $x
        }
    }
    error "no room for a vertical between x = $a and $b: $claims"
}

# cells
puts "drawing device cells"
device bias_mirror_pg pfet_01v8 $mirror_w $mirror_l [expr {2 * [tcl::mathop::+ {*}[dict values $mirror_pg]]}] 1 0
device bias_mirror_pl pfet_01v8 $mirror_w $mirror_l [expr {2 * [tcl::mathop::+ {*}[dict values $mirror_pl]] + 1}] 1 0
device bias_mirror_dummy pfet_01v8 $mirror_w $mirror_l 2 1 0 1
device bias_pswitch pfet_01v8 1.0 0.15 1 0 1
device bias_pstart pfet_01v8 0.42 10.0 1 0 1
device bias_cgm nfet_01v8 10.0 0.5 1 1 0
device bias_cgm_dummy nfet_01v8 10.0 0.5 1 1 0 1
device bias_unit nfet_01v8_lvt 4.0 0.15 4 1 1
device bias_unit_dummy nfet_01v8_lvt 4.0 0.15 4 1 1 1
device bias_cascode_diode nfet_01v8_lvt 3.0 0.15 1 1 0
device bias_sink_replica nfet_01v8_lvt 5.0 0.25 8 1 0
device bias_buffer_replica nfet_01v8_lvt 5.0 0.45 8 1 0
device bias_switch nfet_01v8 1.0 0.15 1 1 0
device bias_switch_small nfet_01v8 0.5 0.15 1 1 0
device bias_start_sense nfet_01v8 2.0 0.5 1 1 0
device bias_start_pull nfet_01v8 1.0 0.5 1 1 0

# resistors from the kit's generators, contacted at both heads
proc resistor {name type l} {
    global geo
    load $name
    box values 0 0 0 0
    set w [expr {$type eq "res_high_po_2p85" ? 2.85 : 0.35}]
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nx 1 m 1 guard 0]]
    set head [expr {($l - 0.16) / 2.0 + 1.1}]
    set half [expr {$w > 1 ? 1.2 : 0.13}]
    foreach end {1 -1} {
        set y [expr {$end * $head}]
        rect via1 -$half [expr {$y - 0.6}] $half [expr {$y + 0.6}]
        rect m1 [expr {-$half - 0.1}] [expr {$y - 0.7}] [expr {$half + 0.1}] [expr {$y + 0.7}]
        rect m2 [expr {-$half - 0.1}] [expr {$y - 0.7}] [expr {$half + 0.1}] [expr {$y + 0.7}]
    }
    set geo($name,head) $head
    set geo($name,half) [expr {$w / 2.0 + 0.6}]
}
resistor bias_rs res_high_po_2p85 14.0
resistor bias_rx res_high_po_2p85 23.98
resistor bias_rk res_high_po_2p85 10.2
resistor bias_ra res_high_po_2p85 19.0
resistor bias_rf res_high_po_0p35 8.0

# Filter plate with its bottom-plate contact strip removed, because the plates stand on one vss
# sheet on m3 and their top plates are joined on m4 across the gaps.
proc plate {side} {
    set name bias_plate_[string map {. p} $side]
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side nx 1 ny 1]]
    box values [expr {$side / 2.0 + 0.3}]um -[expr {$side / 2.0 + 0.5}]um [expr {$side / 2.0 + 2.5}]um [expr {$side / 2.0 + 0.5}]um
    erase m4
    erase via3
    return $name
}

load aitenna_biasgen

# mirror row, above the channel
puts "placing the mirror row"
set order_pg [interleave $mirror_pg]
set order_pl [concat [interleave $mirror_pl] ncg]
puts "mirror drains on pg: [join $order_pg { }]"
puts "mirror drains on pg, centroids in strips: [centroids $order_pg]"
puts "mirror drains on pl: [join $order_pl { }]"
puts "mirror drains on pl, centroids in strips: [centroids $order_pl]"

# channel tracks between the mirror row and the rows below, one a net
# Each diode that a filtered or decoupled output copies is sensed on a track of its own
# (NET.sense), which carries no current, so the drop along the mirror current's track stays out
# of the output.
set tracks {vg_cg vb_sink vb_buf vb_cs.sense vb_casc.sense vb_cs vb_casc en enb su ng pg pl ns nmid nrx
    ncg ncg.sense nsk nsk.sense nks nbf nbf.sense nra}
set senses {r_a ncg r_a nsk r_a nbf r_b vb_cs r_c vb_casc}
set i 0
foreach net $tracks {
    level t_$net [expr {$i * $level_pitch}]
    incr i
}
set channel_top [expr {($i - 1) * $level_pitch + $level_h}]

# mirror row: pg fingers, pl fingers and the enable and start-up switches, between dummies
set ring_bot [expr {$channel_top + 1.2}]
set row_bot [expr {$ring_bot + 1.0}]
set mirror_y [expr {$row_bot - $geo(bias_mirror_pg,bottom)}]
set row_top [expr {$mirror_y + $geo(bias_mirror_pg,top)}]
set ring_top [expr {$row_top + 1.0}]
level gate [expr {$ring_top + 0.8}]
set vdd_y0 [expr {[lindex $level_y(gate) 1] + 0.6}]
set level_y(vdd) [list $vdd_y0 [expr {$vdd_y0 + 3.0}]]

set x [expr {$left + 1.6}]
set mirror {}
foreach {cell arg} [list bias_mirror_dummy {} bias_mirror_pg pg bias_mirror_dummy {} bias_mirror_dummy {} \
        bias_mirror_pl pl bias_mirror_dummy {} bias_pswitch {enb en} bias_pswitch {pg en} bias_pstart {su enb}] {
    set x [expr {$x + $geo($cell,half)}]
    lappend mirror $cell $x $arg
    set x [expr {$x + $geo($cell,half) + 0.6}]
}
set mirror_x1 [expr {$x - 0.6}]
set ring_x0 [expr {$left + 0.6}]
set ring_x1 [expr {$mirror_x1 + 1.0}]

foreach {cell x arg} $mirror {
    set bottom [expr {$geo($cell,bottom)}]
    set y [expr {$row_bot - $bottom}]
    if {$cell ne "bias_pswitch" && $cell ne "bias_pstart"} {set y $mirror_y}
    place $cell $x $y
    set strips [llength $geo($cell,strips)]
    switch -glob $cell {
        bias_mirror_dummy {
            set sx [expr {$x + [lindex $geo($cell,strips) 0]}]
            rect m1 [expr {$sx - 0.13}] [expr {$y + $geo($cell,top) - 0.1}] [expr {$sx + 0.13}] $ring_top
        }
        bias_mirror_p? {
            set order [set order_$arg]
            set gate_x0 {}
            for {set k 0} {$k < $strips} {incr k} {
                if {$k % 2 == 0} {
                    strip $cell $x $y $k up vdd vdd
                } else {
                    strip $cell $x $y $k down t_[lindex $order [expr {$k / 2}]] [lindex $order [expr {$k / 2}]]
                    gate $cell $x $y $k 1 gate $arg
                }
            }
        }
        default {
            lassign $arg drain gate_net
            strip $cell $x $y 0 up vdd vdd
            strip $cell $x $y 1 down t_$drain $drain
            gate $cell $x $y 0 -1 t_$gate_net $gate_net
        }
    }
}
rect nwell [expr {$ring_x0 - 0.6}] [expr {$ring_bot - 0.6}] [expr {$ring_x1 + 0.6}] [expr {$ring_top + 0.6}]
tap_ring $ring_x0 $ring_bot $ring_x1 $ring_top n
foreach tx [list $ring_x0 $ring_x1] {
    rect m1 [expr {$tx - 0.3}] [expr {$ring_top - 0.3}] [expr {$tx + 0.3}] [expr {$ring_top + 0.3}]
    rect via1 [expr {$tx - 0.13}] [expr {$ring_top - 0.13}] [expr {$tx + 0.13}] [expr {$ring_top + 0.13}]
    rect m2 [expr {$tx - 0.14}] [expr {$ring_top - 0.2}] [expr {$tx + 0.14}] [lindex $level_y(vdd) 1]
    land2 vdd vdd $tx
}

# Rows below the channel, each with bus levels above and below it. A row's levels are listed
# from the channel down, and its sources on vss land on one vss bus under every row.
set band_top [expr {-0.8}]
proc row_levels {prefix above} {
    global band_top level_pitch level_h
    set y [expr {$band_top - $level_h}]
    foreach name $above {
        level ${prefix}_$name $y
        set y [expr {$y - $level_pitch}]
    }
    return [expr {$y + $level_pitch - 0.6}]
}
set groups {}

# enable and start-up switches, each source on vss
puts "placing the switch row"
set switches {bias_switch_small enb en  bias_switch ng enb  bias_switch vg_cg enb  bias_switch vb_sink enb
    bias_switch vb_cs.sense enb  bias_switch vb_casc.sense enb  bias_switch vb_buf enb  bias_switch_small su enb
    bias_start_sense su ng  bias_start_pull pg su}
set ring [row_levels s {drain gate}]
set x [expr {$left + 1.6}]
set lowest 0
foreach {cell drain gate_net} $switches {
    set y [expr {$ring - 1.0 - $geo($cell,top)}]
    place $cell $x $y
    strip $cell $x $y 1 up s_drain $drain
    gate $cell $x $y 0 1 s_gate $gate_net
    lappend vss_risers $cell $x $y 0
    set lowest [expr {min($lowest, $y + $geo($cell,bottom))}]
    set x [expr {$x + 3.5}]
}
lappend groups [list [expr {$left + 0.6}] [expr {$lowest - 1.0}] [expr {$x - 3.5 + 1.6}] $ring]
set ext(s_drain) 1.2
set ext(s_gate) 1.2

# constant-gm row, common centroid with a dummy at each end
puts "placing the constant-gm row: $cgm_order"
set ring [row_levels c {ng pg pl}]
set x0 [expr {$x + 1.0}]
set cgm_y [expr {$ring - 1.0 - $geo(bias_cgm,top)}]
level c_ns [expr {$cgm_y + $geo(bias_cgm,bottom) - 1.0 - 0.6 - $level_h}]
set i 0
foreach unit [split $cgm_order {}] {
    set x [expr {$x0 + $i * 1.8}]
    if {$unit eq "D"} {
        place bias_cgm_dummy $x $cgm_y
        set sx [expr {$x + [lindex $geo(bias_cgm_dummy,strips) 0]}]
        rect m1 [expr {$sx - 0.13}] [expr {$cgm_y + $geo(bias_cgm,bottom) - 1.0}] [expr {$sx + 0.13}] [expr {$cgm_y + $geo(bias_cgm,bottom) + 0.1}]
    } else {
        place bias_cgm $x $cgm_y
        set drain [dict get {A ng B pg L pl} $unit]
        strip bias_cgm $x $cgm_y 1 up c_$drain $drain
        gate bias_cgm $x $cgm_y 0 1 c_ng ng
        if {$unit eq "B"} {
            strip bias_cgm $x $cgm_y 0 down c_ns ns
        } else {
            lappend vss_risers bias_cgm $x $cgm_y 0
        }
    }
    incr i
}
set x [expr {$x0 + ($i - 1) * 1.8}]
lappend groups [list [expr {$x0 - 1.2}] [expr {$cgm_y + $geo(bias_cgm,bottom) - 1.0}] [expr {$x + 1.2}] $ring]
set lowest_level [lindex $level_y(c_ns) 0]
puts "constant-gm row centroids (A = MN1, B = MN2, L = MNL): [centroids [split $cgm_order {}]]"

# replica row: CS and cascode units, the cascode diode, the CG unit, the sink and buffer-sink replicas
puts "placing the replica row: $replica_order"
set ring [row_levels r {a b c}]
set replica_cells {D bias_unit C bias_unit A bias_unit G bias_unit E bias_cascode_diode K bias_sink_replica B bias_buffer_replica}
set units [concat [split $replica_order {}] E D G D K B]
set lowest 0
foreach unit $units {
    set cell [dict get $replica_cells $unit]
    set lowest [expr {min($lowest, $ring - 1.0 - $geo($cell,top) + $geo($cell,bottom))}]
}
level r_below [expr {$lowest - 1.0 - 0.6 - $level_h}]
set lowest_level [expr {min($lowest_level, [lindex $level_y(r_below) 0])}]
set x0 [expr {$x + 3.0}]
set cursor $x0
foreach unit $units {
    set cell [dict get $replica_cells $unit]
    set x [expr {$cursor + $geo($cell,half)}]
    set y [expr {$ring - 1.0 - $geo($cell,top)}]
    set strips [llength $geo($cell,strips)]
    switch $unit {
        D {
            place bias_unit_dummy $x $y
            set sx [expr {$x + [lindex $geo(bias_unit,strips) 0]}]
            rect m1 [expr {$sx - 0.13}] [expr {$lowest - 1.0}] [expr {$sx + 0.13}] [expr {$y + $geo(bias_unit,bottom) + 0.1}]
        }
        C {
            place $cell $x $y
            foreach k {1 3} {strip $cell $x $y $k up r_a nmid}
            foreach k {0 2 4} {lappend vss_risers $cell $x $y $k}
            gate $cell $x $y 2 1 r_b vb_cs
        }
        A {
            place $cell $x $y
            foreach k {0 2 4} {strip $cell $x $y $k up r_a nmid}
            foreach k {1 3} {strip $cell $x $y $k down r_below vb_cs}
            gate $cell $x $y 1 1 r_c vb_casc
        }
        G {
            place $cell $x $y
            foreach k {1 3} {strip $cell $x $y $k up r_a ncg}
            foreach k {0 2 4} {strip $cell $x $y $k down r_below nrx}
            gate $cell $x $y 2 1 r_a ncg
        }
        default {
            set drain [dict get {E vb_casc K nsk B nbf} $unit]
            set source [dict get {E nra K nks B vss} $unit]
            set lev [expr {$unit eq "E" ? "r_c" : "r_a"}]
            place $cell $x $y
            for {set k 0} {$k < $strips} {incr k} {
                if {$k % 2} {
                    strip $cell $x $y $k up $lev $drain
                } elseif {$source eq "vss"} {
                    lappend vss_risers $cell $x $y $k
                } else {
                    strip $cell $x $y $k down r_below $source
                }
            }
            gate $cell $x $y 0 1 $lev $drain
        }
    }
    set cursor [expr {$x + $geo($cell,half) + ($unit in {C A D} ? 0.5 : 2.6)}]
}
set right [expr {$x + $geo($cell,half)}]
lappend groups [list [expr {$x0 - 0.6}] [expr {$lowest - 1.0}] [expr {$right + 0.6}] $ring]
set ext(r_below) 0.6
set ext(r_a) 1.0

# resistors, tops on one level and the filter resistors' other ends on a level below
puts "placing the resistor row"
set resistors {bias_rs ns vss  bias_rx nrx vss  bias_rk nks vss  bias_ra nra vss
    bias_rf ncg.sense vg_cg  bias_rf nsk.sense vb_sink  bias_rf nbf.sense vb_buf}
set ring [row_levels q {top}]
set x [expr {$right + 3.0}]
set q0 [expr {$x - 1.0}]
set lowest 0
foreach {cell top bottom} $resistors {
    set x [expr {$x + $geo($cell,half)}]
    set y [expr {$ring - 1.7 - $geo($cell,head)}]
    place $cell $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y + $geo($cell,head)}] [expr {$x + 0.14}] [lindex $level_y(q_top) 1]
    land2 q_top $top $x
    set yb [expr {$y - $geo($cell,head)}]
    if {$bottom eq "vss"} {
        lappend vss_heads $x $yb
    } else {
        lappend q_bottoms $x $yb $bottom
    }
    set lowest [expr {min($lowest, $yb - 0.7)}]
    set x [expr {$x + $geo($cell,half) + ($cell eq "bias_rf" ? 2.4 : 1.4)}]
}
set q_bot_y [expr {$lowest - 1.8 - $level_h}]
level q_bot $q_bot_y
foreach {bx yb net} $q_bottoms {
    rect m2 [expr {$bx - 0.14}] [lindex $level_y(q_bot) 0] [expr {$bx + 0.14}] $yb
    land2 q_bot $net $bx
}
set ext(q_bot) 1.2
lappend groups [list $q0 [expr {$lowest - 1.2}] [expr {$x - 1.0}] $ring]
set lowest_level [expr {min($lowest_level, $q_bot_y)}]

# vss bus under every row, with the sources, the resistor ends and the rings tied to it
set vss_y1 [expr {$lowest_level - 0.6}]
foreach group $groups {set vss_y1 [expr {min($vss_y1, [lindex $group 1] - 1.0)}]}
set band_x1 [expr {$x + 1.0}]
set level_y(vss) [list [expr {$vss_y1 - 2.0}] $vss_y1]
foreach {cell x y k} $vss_risers {strip $cell $x $y $k down vss vss}
foreach {hx yb} $vss_heads {
    rect m2 [expr {$hx - 0.14}] [lindex $level_y(vss) 0] [expr {$hx + 0.14}] $yb
    land2 vss vss $hx
}
foreach group $groups {
    lassign $group gx0 gy0 gx1 gy1
    tap_ring $gx0 $gy0 $gx1 $gy1 p
    foreach tx [list $gx0 $gx1] {
        rect m1 [expr {$tx - 0.3}] [expr {$gy0 - 0.3}] [expr {$tx + 0.3}] [expr {$gy0 + 0.3}]
        rect via1 [expr {$tx - 0.13}] [expr {$gy0 - 0.13}] [expr {$tx + 0.13}] [expr {$gy0 + 0.13}]
        rect m2 [expr {$tx - 0.14}] [lindex $level_y(vss) 0] [expr {$tx + 0.14}] [expr {$gy0 + 0.2}]
        land2 vss vss $tx
    }
}

# filter plates under the vss bus, standing on one vss sheet on m3
puts "placing the filter plates"
set field_y [expr {[lindex $level_y(vss) 0] - 1.0}]
set field_x1 0
set plate_straps {}
foreach row $plate_rows {
    set side_max 0
    foreach net $row {set side_max [expr {max($side_max, [lindex [dict get $plates $net] 0])}]}
    set y [expr {$field_y - 1.0 - $side_max / 2.0}]
    set x $left
    foreach net $row {
        lassign [dict get $plates $net] side count
        set cell [plate $side]
        load aitenna_biasgen
        set pitch [expr {$side + 3.2}]
        set bridges {}
        for {set k 0} {$k < $count} {incr k} {
            set px [expr {$x + $side / 2.0 + 0.5 + $k * $pitch}]
            place $cell $px $y
            if {$k > 0} {
                rect m4 [expr {$px - $pitch + $side / 2.0 - 1.0}] [expr {$y - 5.0}] [expr {$px - $side / 2.0 + 1.0}] [expr {$y + 5.0}]
                lappend bridges [expr {$px - $pitch / 2.0}]
            }
        }
        lappend plate_straps [expr {"$net.sense" in $tracks ? "$net.sense" : $net}] $y $bridges
        set x [expr {$px + $side / 2.0 + 3.5}]
    }
    set field_x1 [expr {max($field_x1, $x)}]
    set field_y [expr {$y - $side_max / 2.0 - 1.2}]
}
rect m3 [expr {$left - 0.5}] $field_y $field_x1 [lindex $level_y(vss) 1]

# segments of every level, each tied by an m4 vertical to the channel track of its net
puts "drawing the buses"
set cell_x1 [expr {max($ring_x1 + 1.0, $band_x1, $field_x1)}]
set ports {en vg_cg vb_sink vb_cs vb_casc vb_buf}
foreach key [lsort [array names land]] {
    lassign [split $key ,] lev net
    set xs [lsort -real $land($key)]
    set e [expr {[info exists ext($lev)] ? $ext($lev) : 0.5}]
    set segment($key) [list [expr {[lindex $xs 0] - $e}] [expr {[lindex $xs end] + $e}]]
}
foreach lev [array names level_y] {
    set spans {}
    foreach key [array names segment $lev,*] {lappend spans [concat $segment($key) $key]}
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 0] < [lindex $spans $i-1 1] + 0.3} {
            puts "segments overlap on level $lev: [lindex $spans $i-1] and [lindex $spans $i]"
            exit 1
        }
    }
}

# level segments up to the channel, the mirror gate lines down to it, the plates over it on m5
proc track_y {net} {
    global level_y
    lassign $level_y(t_$net) y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}
set straps {}
foreach key [lsort [array names segment]] {
    lassign [split $key ,] lev net
    if {[string match t_* $lev] || $lev in {vdd vss}} continue
    lappend straps $key $net
}
foreach {lev net} $senses {lappend straps $lev,$net $net.sense}
foreach {key net} $straps {
    lassign [split $key ,] lev
    lassign $segment($key) a b
    lassign $level_y($lev) y0 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set ty [track_y $net]
    set x [find_x [expr {$a + 0.3}] [expr {$b - 0.3}] [list [list m4 [expr {min($y, $ty)}] [expr {max($y, $ty)}] 0.3]]]
    rect m4 [expr {$x - 0.3}] [expr {min($y, $ty) - 0.26}] [expr {$x + 0.3}] [expr {max($y, $ty) + 0.26}]
    via3 $x $y
    via3 $x $ty
    lappend land(t_$net,$net) $x
}
foreach {net y bridges} $plate_straps {
    set ty [track_y $net]
    set x {}
    foreach bx $bridges {
        set claims [list [list m5 $y $ty 0.8] [list m4 [expr {$ty - 0.8}] [expr {$ty + 0.8}] 2.0]]
        if {![catch {find_x [expr {$bx - 1.5}] [expr {$bx + 1.5}] $claims} x]} break
        set x {}
    }
    if {$x eq ""} {error "no room over the channel for the $net plates"}

    # Paint each via after its metals, because metal painted over a via replaces it. Magic
    # draws a via4 as its metal overlap, so a smaller square writes no cut.
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$ty + 0.8}]
    rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m4 [expr {$x - 2.0}] [expr {$ty - 0.8}] [expr {$x + 0.8}] [expr {$ty + 0.8}]
    rect via4 [expr {$x - 0.8}] [expr {$ty - 0.8}] [expr {$x + 0.8}] [expr {$ty + 0.8}]
    set x [expr {$x - 1.6}]
    via3 $x $ty
    lappend land(t_$net,$net) $x
}

# level segments and channel tracks on m3, the ports' tracks out to the left edge
foreach key [array names land] {
    lassign [split $key ,] lev net
    set xs [lsort -real $land($key)]
    set e [expr {[info exists ext($lev)] ? $ext($lev) : 0.5}]
    set a [expr {[lindex $xs 0] - $e}]
    set b [expr {[lindex $xs end] + $e}]
    if {[string match t_* $lev] && [lindex [split $net .] 0] in $ports} {set a 0.0}
    if {$lev eq "vdd"} {lassign [list 0.0 [expr {$ring_x1 + 1.0}]] a b}
    if {$lev eq "vss"} {lassign [list 0.0 $cell_x1] a b}
    rect m3 $a {*}[lindex $level_y($lev) 0] $b [lindex $level_y($lev) 1]
}

# Double the vdd bus on m4 and m5, because the mirror sources along it share 2.5 mA fed from one end.
lassign $level_y(vdd) y0 y1
set vdd_x1 [expr {$ring_x1 + 1.0}]
rect m4 0.0 $y0 $vdd_x1 $y1
rect m5 0.0 $y0 $vdd_x1 $y1
for {set x 1.0} {$x < $vdd_x1 - 3.0} {set x [expr {$x + 8.0}]} {
    rect via3 $x [expr {$y0 + 0.2}] [expr {$x + 2.5}] [expr {$y1 - 0.2}]
    rect via4 [expr {$x + 4.0}] [expr {$y0 + 0.2}] [expr {$x + 6.5}] [expr {$y1 - 0.2}]
}

# ports on metal at the left edge
puts "labelling ports"
proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
foreach net $ports {
    set track [expr {"$net.sense" in $tracks ? "$net.sense" : $net}]
    lassign $level_y(t_$track) y0 y1
    port_label $net m3 0.0 [expr {$y0 + 0.1}] 0.6 [expr {$y1 - 0.1}]
}
port_label vdd m3 0.0 [expr {[lindex $level_y(vdd) 0] + 0.2}] 1.0 [expr {[lindex $level_y(vdd) 1] - 0.2}]
port_label vss m3 0.0 [expr {[lindex $level_y(vss) 0] + 0.2}] 1.0 [expr {[lindex $level_y(vss) 1] - 0.2}]

# write the cells and a GDS copy
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "bias %.1f x %.1f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
writeall force
gds write aitenna_biasgen
puts "wrote build/layout/aitenna_biasgen.mag and aitenna_biasgen.gds"
