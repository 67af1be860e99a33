namespace eval slicer {
    variable track_pitch 0.52
    variable stubs {}
    variable tracks
    variable channel_bottom
    variable channel_top
    variable columns {}
    variable reaches {}
    variable errors {}
    variable pins {}
}

proc slicer::fmt {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc slicer::rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# a pad runs 0.05 past the cut along its wire (v or h) and 0.005 across it
proc slicer::pad {layer x y dir} {
    if {$dir eq "v"} {
        rect $layer [expr {$x - 0.105}] [expr {$y - 0.155}] [expr {$x + 0.105}] [expr {$y + 0.155}]
    } else {
        rect $layer [expr {$x - 0.155}] [expr {$y - 0.105}] [expr {$x + 0.155}] [expr {$y + 0.105}]
    }
}

proc slicer::via {level x y lower upper} {
    pad metal$level $x $y $lower
    pad metal[expr {$level + 1}] $x $y $upper
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc slicer::vwire {layer x y1 y2 {width 0.21}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc slicer::hwire {layer y x1 x2 {width 0.21}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# source and drain leave downwards at ybot - 0.25 to the channel below, the gate upwards
proc slicer::fet {name type w l nf x0 ybot row nets gate} {
    variable stubs
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    load $cell
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    lassign [box values] xd yd
    findlabel [expr {$nf == 1 ? "S" : "S1"}]
    set xs [lindex [box values] 0]
    findlabel G
    lassign [box values] xg yg
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load slicer

    set dx [expr {$x0 - $xd}]
    set dy [expr {$ybot - ($yd - max($w, 0.3) / 2.0)}]
    box values [fmt [expr {$bx1 + $dx}]] [fmt [expr {$by1 + $dy}]] \
        [fmt [expr {$bx2 + $dx}]] [fmt [expr {$by2 + $dy}]]
    getcell $cell
    identify $name

    set pitch [expr {$xs - $xd}]
    set yvia [expr {$ybot - 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        vwire metal1 $x [expr {$yd + $dy}] [expr {$yvia - 0.1}] 0.26
        via 1 $x $yvia h v
        lappend stubs [list $row down [lindex $nets $k] $x $yvia]
    }
    set gx [expr {$xg + $dx}]
    set gy [expr {$yg + $dy}]
    via 1 $gx $gy h v
    lappend stubs [list [expr {$row + 1}] up $gate $gx $gy]
    return [list [expr {$x0 + $nf * $pitch}] [expr {$gy + 0.15}]]
}

proc slicer::tap {kind x ybot row net} {
    variable stubs
    set height 1.0
    if {$kind eq "p"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion [expr {$x - 0.18}] $ybot [expr {$x + 0.18}] [expr {$ybot + $height}]
    rect $contact [expr {$x - 0.08}] [expr {$ybot + 0.07}] [expr {$x + 0.08}] [expr {$ybot + $height - 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {$ybot + 0.02}] [expr {$x + 0.13}] [expr {$ybot + $height - 0.02}]
    set yvia [expr {$ybot - 0.25}]
    vwire metal1 $x [expr {$ybot + 0.1}] [expr {$yvia - 0.1}] 0.26
    via 1 $x $yvia h v
    lappend stubs [list $row down $net $x $yvia]
    return [list [expr {$x + 0.18}] [expr {$ybot + $height}]]
}

# devices are {name type w l nf {stripe nets} gate} or {tap net}, left to right with
# 0.3 um between diffusions
proc slicer::row {row kind x ybot devices} {
    set top [expr {$ybot + 0.5}]
    set first 1
    foreach device $devices {
        if {[lindex $device 0] eq "tap"} {
            if {!$first} {set x [expr {$x + 0.63}]}
            lassign [tap $kind $x $ybot $row [lindex $device 1]] right height
            set x [expr {$right + 0.45}]
        } else {
            lassign $device name type w l nf nets gate
            if {!$first} {set x [expr {$x + 0.6}]}
            lassign [fet $name $type $w $l $nf $x $ybot $row $nets $gate] x height
        }
        set top [expr {max($top, $height)}]
        set first 0
    }
    return [list $x $top]
}

proc slicer::channel {index bottom track_nets} {
    variable tracks
    variable channel_bottom
    variable channel_top
    variable track_pitch
    set channel_bottom($index) $bottom
    set y [expr {$bottom + 0.45}]
    foreach nets $track_nets {
        foreach net $nets {
            set tracks($index,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    set channel_top($index) [expr {$y - $track_pitch + 0.75}]
    return $channel_top($index)
}

proc slicer::column {net x channels {ylow {}} {yhigh {}}} {
    variable columns
    lappend columns [list $net $x $channels $ylow $yhigh]
}

# a track that runs on to x, for a port at the edge of the cell
proc slicer::reach {net channel x} {
    variable reaches
    lappend reaches [list $channel $net $x]
}

# the place nearest to x, in steps, that keeps 0.45 um from every column taken
proc slicer::free_x {x low high step taken} {
    for {set k 0} {$k < 100} {incr k} {
        foreach sign {1 -1} {
            set candidate [expr {$x + $sign * $k * $step}]
            if {$candidate < $low || $candidate > $high} continue
            set clear 1
            foreach other $taken {
                if {abs($candidate - $other) < 0.45} {set clear 0}
            }
            if {$clear} {return $candidate}
        }
    }
    fail "no free column near x $x"
    return $x
}

proc slicer::fail {message} {
    variable errors
    lappend errors $message
}

# stubs, tracks and columns, each track segment from its leftmost to its rightmost tap
proc slicer::wire_channels {} {
    variable stubs
    variable tracks
    variable columns
    variable reaches
    variable errors

    array set extent {}
    array set landing {}
    foreach stub $stubs {
        lassign $stub channel direction net x y
        if {![info exists tracks($channel,$net)]} {
            fail "no track for $net in channel $channel at x $x"
            continue
        }
        set ytrack $tracks($channel,$net)
        vwire metal2 $x $y $ytrack
        lappend extent($channel,$net) $x
        lappend landing($channel,$net) $x
    }

    # stubs of one net closer than a via pitch share one via2 and a metal2 bridge
    foreach key [array names landing] {
        set ytrack $tracks($key)
        set previous {}
        foreach x [lsort -real -unique $landing($key)] {
            if {$previous ne "" && $x - $previous < 0.45} {
                rect metal2 [expr {$previous - 0.105}] [expr {$ytrack - 0.155}] [expr {$x + 0.105}] [expr {$ytrack + 0.155}]
                continue
            }
            via 2 $x $ytrack v h
            set previous $x
        }
    }

    array set edge {}
    foreach reach $reaches {
        lassign $reach channel net x
        lappend extent($channel,$net) $x
        set edge($channel,$net) $x
    }

    set spans {}
    foreach column $columns {
        lassign $column net x channels ylow yhigh
        set ys {}
        set y1 {}
        set y2 {}
        foreach channel $channels {
            if {![info exists tracks($channel,$net)]} {
                fail "column $net reaches no track in channel $channel"
                continue
            }
            set ytrack $tracks($channel,$net)
            via 3 $x $ytrack h v
            lappend extent($channel,$net) $x
            lappend ys $ytrack
        }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.155}]
        set y2 [expr {[lindex $ys end] + 0.155}]
        if {$ylow ne ""} {set y1 [expr {min($y1, $ylow)}]}
        if {$yhigh ne ""} {set y2 [expr {max($y2, $yhigh)}]}
        vwire metal4 $x $y1 $y2
        lappend spans [list $net $x $y1 $y2]
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {$net1 eq $net2 || $x1 > $x2} continue
            if {$x2 - $x1 < 0.45 && $low1 < $high2 + 0.21 && $low2 < $high1 + 0.21} {
                fail "columns $net1 and $net2 meet at x $x1"
            }
        }
    }

    set segments {}
    foreach key [array names extent] {
        set xs [lsort -real $extent($key)]
        set x1 [expr {[lindex $xs 0] - 0.155}]
        set x2 [expr {[lindex $xs end] + 0.155}]
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        if {[info exists edge($key)]} {
            if {$edge($key) < $x1 + 0.2} {
                set x1 $edge($key)
            } else {
                set x2 $edge($key)
            }
        }
        hwire metal3 $tracks($key) $x1 $x2
        lappend segments [list $key $tracks($key) $x1 $x2]
    }

    # checks of the hand assignment: shared tracks, stubs meeting from both sides, columns
    foreach a $segments {
        foreach b $segments {
            lassign $a key1 y1 l1 r1
            lassign $b key2 y2 l2 r2
            if {$key1 >= $key2 || abs($y1 - $y2) > 0.01} continue
            if {$l1 < $r2 + 0.21 && $l2 < $r1 + 0.21} {
                fail "tracks $key1 and $key2 overlap at y $y1"
            }
        }
    }
    foreach a $stubs {
        lassign $a channel1 direction1 net1 x1
        if {$direction1 ne "up" || ![info exists tracks($channel1,$net1)]} continue
        foreach b $stubs {
            lassign $b channel2 direction2 net2 x2
            if {$channel2 != $channel1 || $direction2 ne "down" || $net1 eq $net2} continue
            if {![info exists tracks($channel2,$net2)]} continue
            if {abs($x1 - $x2) < 0.41 && $tracks($channel2,$net2) < $tracks($channel1,$net1) + 0.51} {
                fail "stubs $net1 and $net2 meet in channel $channel1 at x $x1"
            }
        }
    }
}

# Rows are lists of segments {row kind x devices}. The trim switches stand in two pmos
# wings beside the input pair, p side left and n side right, so that drain_p and
# drain_n stay within the pair's two channels and the latch nmos channel.
proc slicer::rows {pair_x left_x right_x decoder_x} {
    set pair_a {tail drain_p tail}
    set pair_b {tail drain_n tail}
    set tail_nets {}
    for {set k 0} {$k < 16} {incr k} {lappend tail_nets [expr {$k % 2 ? "tail" : "vss"}]}
    lappend tail_nets vss

    set switch_size {{1 0.3} {1 0.6} {1 1.2} {2 1.2} {3 1.5} {3 2.9}}
    set precharge_size {{1 0.15} {1 0.15} {1 0.3} {1 0.6} {1 1.2} {2 1.2}}
    foreach k {0 1 2 3 4 5} {
        lassign [lindex $switch_size $k] nf w
        lassign [lindex $precharge_size $k] pnf pw
        set cap cap_p$k
        set nets [lrange [list $cap drain_p $cap drain_p] 0 $nf]
        set precharge [lrange [list vdd $cap vdd] [expr {2 - $pnf}] end]
        set left($k) [list \
            [list xm[expr {76 + 2 * $k}] pmos $pw 0.13 $pnf $precharge clk] \
            [list xm[expr {64 + 2 * $k}] pmos $w 0.13 $nf $nets en_p_b$k]]
        set cap cap_n$k
        set nets [lrange [list drain_n $cap drain_n $cap] [expr {3 - $nf}] end]
        set precharge [lrange [list $cap vdd $cap] 0 $pnf]
        set right($k) [list \
            [list xm[expr {65 + 2 * $k}] pmos $w 0.13 $nf $nets en_n_b$k] \
            [list xm[expr {77 + 2 * $k}] pmos $pw 0.13 $pnf $precharge clk]]
    }
    set left_1 [concat {{tap vdd}} $left(3) $left(4) $left(5)]
    set left_2 [concat {{tap vdd}} $left(0) $left(1) $left(2) \
        {{xm10 pmos 1.5 0.13 2 {drain_p vdd drain_p} clk}}]
    set right_1 [concat $right(5) $right(4) $right(3) {{tap vdd}}]
    set right_2 [concat {{xm11 pmos 1.5 0.13 2 {drain_n vdd drain_n} clk}} \
        $right(2) $right(1) $right(0) {{tap vdd}}]

    set decoder_p {}
    set decoder_n {}
    foreach k {5 4 3 2 1 0} {
        set base [expr {28 + 6 * $k}]
        lappend decoder_p [list xm[expr {$base + 3}] pmos 0.3 0.13 1 [list vdd en_p_b$k] trim\[$k\]]
        lappend decoder_p [list xm[expr {$base + 4}] pmos 0.3 0.13 1 [list en_p_b$k vdd] sign_b]
        lappend decoder_n [list xm[expr {$base + 5}] nmos 0.3 0.13 1 [list en_p_b$k foot_p] trim\[$k\]]
    }
    lappend decoder_p {xm24 pmos 0.3 0.13 1 {sign_b vdd} trim[6]}
    lappend decoder_n {xm27 nmos 0.6 0.13 1 {foot_p vss} sign_b}
    lappend decoder_n {xm25 nmos 0.15 0.13 1 {vss sign_b} trim[6]}
    lappend decoder_n {xm26 nmos 0.6 0.13 1 {vss foot_n} trim[6]}
    foreach k {0 1 2 3 4 5} {
        set base [expr {28 + 6 * $k}]
        lappend decoder_p [list xm$base pmos 0.3 0.13 1 [list vdd en_n_b$k] trim\[$k\]]
        lappend decoder_p [list xm[expr {$base + 1}] pmos 0.3 0.13 1 [list en_n_b$k vdd] trim\[6\]]
        lappend decoder_n [list xm[expr {$base + 2}] nmos 0.3 0.13 1 [list foot_n en_n_b$k] trim\[$k\]]
    }

    set x $pair_x
    return [list \
        [list 0 n [expr {$x - 1.0}] [list {tap vss} [list xm1 nmos 3 0.13 16 $tail_nets clk] {tap vss}]] \
        [list 1 p $left_x $left_1] \
        [list 1 n $x [list \
            [list xm2_0 nmos 4 0.3 2 $pair_a inp] [list xm3_0 nmos 4 0.3 2 $pair_b inn] \
            [list xm3_1 nmos 4 0.3 2 $pair_b inn] [list xm2_1 nmos 4 0.3 2 $pair_a inp]]] \
        [list 1 p $right_x $right_1] \
        [list 2 p $left_x $left_2] \
        [list 2 n $x [list \
            [list xm3_2 nmos 4 0.3 2 $pair_b inn] [list xm2_2 nmos 4 0.3 2 $pair_a inp] \
            [list xm2_3 nmos 4 0.3 2 $pair_a inp] [list xm3_3 nmos 4 0.3 2 $pair_b inn]]] \
        [list 2 p $right_x $right_2] \
        [list 3 n [expr {$x - 1.0}] [list \
            {xm4 nmos 2 0.13 2 {latch_p drain_p latch_p} latch_n} \
            {xm5 nmos 2 0.13 2 {latch_n drain_n latch_n} latch_p} \
            {xm13 nmos 0.3 0.13 1 {down_qb vss} latch_p} \
            {xm15 nmos 0.3 0.13 1 {down_q vss} latch_n} \
            {xm17 nmos 2 0.13 1 {q vss} down_q} \
            {xm19 nmos 2 0.13 1 {vss qb} down_qb} \
            {xm21 nmos 0.15 0.13 1 {q vss} qb} \
            {xm23 nmos 0.15 0.13 1 {vss qb} q} \
            {tap vss}]] \
        [list 4 p [expr {$x - 1.38}] [list {tap vdd} \
            {xm8 pmos 1.5 0.13 1 {vdd latch_p} clk} \
            {xm6 pmos 2 0.13 1 {vdd latch_p} latch_n} \
            {xm88 pmos 1 0.13 1 {latch_p latch_n} clk} \
            {xm7 pmos 2 0.13 1 {latch_n vdd} latch_p} \
            {xm9 pmos 1.5 0.13 1 {latch_n vdd} clk} \
            {xm12 pmos 1.5 0.13 1 {down_qb vdd} latch_p} \
            {xm14 pmos 1.5 0.13 1 {vdd down_q} latch_n} \
            {xm16 pmos 2 0.13 1 {q vdd} latch_p} \
            {xm18 pmos 2 0.13 1 {vdd qb} latch_n} \
            {xm20 pmos 0.3 0.13 1 {q vdd} qb} \
            {xm22 pmos 0.3 0.13 1 {vdd qb} q} \
            {xm89 pmos 0.7 0.13 1 {qb qb} latch_p} \
            {xm90 pmos 0.7 0.13 1 {q q} latch_n} \
            {tap vdd}]] \
        [list 5 p $decoder_x [concat {{tap vdd}} $decoder_p {{tap vdd}}]] \
        [list 6 n $decoder_x [concat {{tap vss}} $decoder_n {{tap vss}}]]]
}

# Nets of one track that never overlap share it, the wings' enables with the core's nets.
proc slicer::channels {} {
    set en_even {en_p_b0 en_p_b2 en_p_b4 en_n_b0 en_n_b2 en_n_b4}
    set en_odd {en_p_b1 en_p_b3 en_p_b5 en_n_b1 en_n_b3 en_n_b5}
    set en_p {en_p_b5 en_p_b4 en_p_b3 en_p_b2 en_p_b1 en_p_b0}
    set en_n {en_n_b0 en_n_b1 en_n_b2 en_n_b3 en_n_b4 en_n_b5}
    set trims {trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6]}
    set caps_1 {tail cap_p3 cap_p4 cap_p5 cap_n3 cap_n4 cap_n5}
    set caps_2 {tail cap_p0 cap_p1 cap_p2 cap_n0 cap_n1 cap_n2}
    return [list \
        {vss tail} \
        [list clk vdd drain_p $caps_1 drain_n] \
        [list clk {en_p_b5 en_n_b5} inp {en_p_b4 en_n_b4} inn {en_p_b3 en_n_b3} vdd drain_n $caps_2 drain_p] \
        {{inp en_p_b0 en_p_b2 en_n_b0 en_n_b2} {en_p_b1 en_n_b1} inn drain_p
            latch_p vss latch_n drain_n q down_qb down_q qb clk} \
        {latch_p down_qb latch_n qb down_q q vdd} \
        [concat {qb latch_n latch_p q clk} $en_p $en_n vdd sign_b] \
        [concat $trims [list sign_b $en_even $en_odd {foot_p foot_n} vss]] \
        [concat $trims sign_b]]
}

# The generator draws the MIM contact 0.2 um inside the plate, which leaves no room for
# a Vmim cut on a plate 1.14 um wide, so the contact is widened to the whole plate.
proc slicer::cap_cell {w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $cell
    rect mimcc [expr {-$w / 2.0}] [expr {-$l / 2.0}] [expr {$w / 2.0}] [expr {$l / 2.0}]
    load slicer
    return $cell
}

# One net's block of cap_cmim units, filled in rows upwards from y between x_outer and
# x_inner. A TopMetal1 sheet joins the top plates and covers the net's metal5 island at
# x_net in the first row, where the units leave a gap, and a metal5 plate on vss under
# the block reaches the vss column at x_outer. Returns the island's via and the top row.
proc slicer::cap_block {net y x_net x_outer x_inner units odd} {
    # the unit is 1.15 um long because a 1.14 um square falls below the kit's minimum
    # MIM area of 1.3 um2
    set unit [cap_cell 1.14 1.15]
    set low [expr {min($x_outer, $x_inner)}]
    set high [expr {max($x_outer, $x_inner)}]
    set items [lrepeat $units 1.14]
    if {$odd ne ""} {lappend items $odd}

    set row_y $y
    set cursor [expr {$low + 0.63}]
    set left_edge $high
    set right_edge $low
    foreach width $items {
        set start $cursor
        if {$row_y == $y && $start < $x_net + 1.63 && $start + $width > $x_net - 1.63} {
            set start [expr {$x_net + 1.63}]
        }
        if {$start + $width > $high - 0.63} {
            set row_y [expr {$row_y + 1.75}]
            set start [expr {$low + 0.63}]
        }
        set x [expr {$start + $width / 2.0}]
        if {$width == 1.14} {
            box values [fmt [expr {$x - 1.17}]] [fmt [expr {$row_y - 1.175}]] [fmt [expr {$x + 1.17}]] [fmt [expr {$row_y + 1.175}]]
            getcell $unit
        } else {
            set cell [cap_cell 1.14 $width]
            set half [expr {$width / 2.0 + 0.6}]
            box values [fmt [expr {$x - $half}]] [fmt [expr {$row_y - 1.17}]] [fmt [expr {$x + $half}]] [fmt [expr {$row_y + 1.17}]]
            getcell $cell 90
        }
        set left_edge [expr {min($left_edge, $start)}]
        set right_edge [expr {max($right_edge, $start + $width)}]
        set cursor [expr {$start + $width + 0.6}]
    }

    rect metal6 [expr {min($left_edge - 0.25, $x_net - 0.82)}] [expr {$y - 0.82}] \
        [expr {max($right_edge + 0.25, $x_net + 0.82)}] [expr {$row_y + 0.82}]
    set plate_low [expr {$low - 0.25}]
    set plate_high [expr {$high + 0.25}]
    if {$x_net - 1.03 > $plate_low} {
        rect metal5 $plate_low [expr {$y - 1.17}] [expr {$x_net - 1.03}] [expr {$y + 0.575}]
    }
    if {$x_net + 1.03 < $plate_high} {
        rect metal5 [expr {$x_net + 1.03}] [expr {$y - 1.17}] $plate_high [expr {$y + 0.575}]
    }
    rect metal5 $plate_low [expr {$y + 0.575}] $plate_high [expr {$row_y + 1.17}]
    via 4 $x_outer $y v v

    # the island's TopVia1 sits 0.15 um low, so that the plate of the row above clears it
    rect metal5 [expr {$x_net - 0.41}] [expr {$y - 0.9}] [expr {$x_net + 0.41}] [expr {$y + 0.26}]
    rect via5 [expr {$x_net - 0.31}] [expr {$y - 0.46}] [expr {$x_net + 0.31}] [expr {$y + 0.16}]
    via 4 $x_net [expr {$y - 0.65}] v v
    return [list [expr {$y - 0.65}] $row_y]
}

proc slicer::port {name layer x1 y1 x2 y2} {
    variable pins
    dict set pins $name [list $layer [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]]
    rect $layer $x1 $y1 $x2 $y2
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    uplevel #0 {port make}
}

# Ports: inp and inn on metal3 at the left edge (the side facing ref and tia_out), clk, q
# and qb on metal3 at the right edge, trim[6] .. trim[0] on metal4 at the top edge, vdd and
# vss on metal4 columns over the full height at the right, labelled at the bottom edge.
# After the call, slicer::pins holds each port's layer and label box in um, with the cell's
# lower left corner at 0 0.
proc draw_slicer {} {
    set slicer::stubs {}
    set slicer::columns {}
    set slicer::reaches {}
    set slicer::errors {}
    set slicer::pins {}
    array unset slicer::tracks
    array unset slicer::row_extent
    cellname create slicer
    load slicer
    box values 0 0 0 0

    # the left wing must end 2.6 um short of the pair, which leaves room for the inp and
    # inn columns and the nwell's clearance
    set wing_x 2.3
    set pair_x 15.3
    set pair_width 7.24
    set right_x [expr {$pair_x + $pair_width + 2.6}]
    set decoder_x 7.3

    set channels [slicer::channels]
    set y [slicer::channel 0 0 [lindex $channels 0]]
    set core_right 0
    set segments [slicer::rows $pair_x $wing_x $right_x $decoder_x]
    for {set index 0} {$index < 7} {incr index} {
        set top $y
        foreach segment $segments {
            lassign $segment row kind x devices
            if {$row != $index} continue
            lassign [slicer::row $index $kind $x $y $devices] right height
            lappend slicer::row_extent($index) [list $x $y $right $height]
            set core_right [expr {max($core_right, $right)}]
            set top [expr {max($top, $height)}]
        }
        set y [slicer::channel [expr {$index + 1}] $top [lindex $channels [expr {$index + 1}]]]
    }
    foreach index {1 2} {
        lassign [lindex $slicer::row_extent($index) 0] x1 y1 x2
        if {$x2 > $pair_x - 2.6} {slicer::fail "left wing of row $index ends at $x2"}
    }
    set width [expr {max($core_right + 1.5, 2 * $pair_x + $pair_width + 0.6)}]
    set x_vss [expr {$width - 0.9}]
    set x_vdd [expr {$width - 0.3}]
    set x_left 0.3
    set height [expr {$y + 0.3}]

    # nwells: both wings, then the reset, output and decoder pmos
    foreach side {0 2} {
        lassign [lindex $slicer::row_extent(1) $side] x1 y1 x2
        lassign [lindex $slicer::row_extent(2) $side] x3 y3 x4 y4
        slicer::rect nwell [expr {min($x1, $x3) - 0.9}] [expr {$y1 - 0.6}] [expr {max($x2, $x4) + 0.6}] [expr {$y4 + 0.3}]
    }
    lassign [lindex $slicer::row_extent(4) 0] x1 y1 x2
    lassign [lindex $slicer::row_extent(5) 0] x3 y3 x4 y4
    slicer::rect nwell [expr {min($x1, $x3) - 0.9}] [expr {$y1 - 0.6}] [expr {max($x2, $x4) + 0.6}] [expr {$y4 + 0.3}]

    # Trim capacitors in blocks over the wings, the drain plate lowest and bit 5 highest,
    # so that a net's column passes under the blocks of smaller bits only. Each island
    # lies over its own switch.
    foreach stub $slicer::stubs {
        lassign $stub channel direction net x
        if {[string match cap_* $net]} {lappend cap_x($net) $x}
        if {[string match en_* $net] && $channel < 4} {set en_x($net) $x}
    }
    set x_drain_p [expr {$pair_x + 1.1}]
    set x_drain_n [expr {$pair_x + $pair_width - 1.1}]
    set inner_p [expr {$pair_x - 1.0}]
    set inner_n [expr {$pair_x + $pair_width + 1.0}]
    set block_top 0
    foreach stub $slicer::stubs {
        lassign $stub channel direction net x
        if {$channel == 6 && [string match en_* $net]} {lappend decoder_x_taken $x}
    }
    set taken [list {*}$decoder_x_taken $x_drain_p $x_drain_n [expr {$pair_x - 2.3}] [expr {$pair_x - 1.2}] \
        [expr {$pair_x + 8.85}] $x_vss]
    foreach {side x_outer x_inner x_drain} [list p $x_left $inner_p $x_drain_p n $x_vss $inner_n $x_drain_n] {
        set y 5.0
        set inner [expr {$side eq "p" ? $x_drain + 1.0 : $x_drain - 1.0}]
        lassign [slicer::cap_block drain_$side $y $x_drain $x_outer $inner 0 4.4] island last
        slicer::column drain_$side $x_drain {1 2 3} $island
        foreach {bit units odd} {0 1 {} 1 2 {} 2 4 {} 3 6 2.01 4 15 {} 5 27 1.77} {
            set y [expr {$last + 3.4}]
            set net cap_$side$bit
            set xs [lsort -real $cap_x($net)]
            set x_net [slicer::free_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] \
                [lindex $xs 0] [lindex $xs end] 0.15 $taken]
            lassign [slicer::cap_block $net $y $x_net $x_outer $x_inner $units $odd] island last
            slicer::column $net $x_net [expr {$bit > 2 ? 1 : 2}] $island $island
            lappend taken $x_net
        }
        set block_top [expr {max($block_top, $last + 1.17)}]
    }
    slicer::column vss $x_left {0} {} $block_top

    # each enable drops from the decoders at the first place near its gate that is
    # clear of the cap columns
    foreach net [lsort [array names en_x]] {
        set row [expr {[string index $net end] > 2 ? 2 : 3}]
        set x [slicer::free_x $en_x($net) [expr {$en_x($net) - 4.5}] [expr {$en_x($net) + 4.5}] 0.15 $taken]
        lappend taken $x
        slicer::column $net $x [list $row 5]
    }

    # columns inside the core
    set p $pair_x
    set d $decoder_x
    foreach {net x channels} [list \
        inp [expr {$p - 2.3}] {2 3}  inn [expr {$p - 1.2}] {2 3}  tail [expr {$p + 4.2}] {0 1 2} \
        latch_p [expr {$p + 0.6}] {3 4 5}  latch_n [expr {$p + 1.6}] {3 4 5} \
        down_qb [expr {$p + 2.6}] {3 4}  down_q [expr {$p + 3.35}] {3 4} \
        q [expr {$p + 6.6}] {3 4 5}  qb [expr {$p + 7.6}] {3 4 5}  clk [expr {$p + 8.85}] {1 2 3 5} \
        sign_b [expr {$d + 9.5}] {5 6 7}] {
        slicer::column $net $x $channels
    }
    foreach stub $slicer::stubs {
        lassign $stub channel direction net x
        if {$channel == 6 && [string match en_* $net]} {
            slicer::column $net $x {5 6}
        }
    }
    set height [expr {max($height, $block_top + 0.3)}]
    foreach k {0 1 2 3 4 5} {
        slicer::column trim\[$k\] [expr {$d + 1.79 + (5 - $k) * 1.11}] {6 7} {} $height
    }
    slicer::column trim\[6\] [expr {$d + 8.5}] {6 7} {} $height

    slicer::column vss $x_vss {0 3 6} 0 $height
    slicer::column vdd $x_vdd {1 2 4 5} 0 $height

    slicer::reach inp 2 0
    slicer::reach inn 2 0
    slicer::reach clk 1 $width
    slicer::reach q 4 $width
    slicer::reach qb 4 $width
    slicer::wire_channels

    # port labels
    foreach net {inp inn} {
        set y $slicer::tracks(2,$net)
        slicer::port $net metal3 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
    }
    foreach {net channel} {clk 1 q 4 qb 4} {
        set y $slicer::tracks($channel,$net)
        slicer::port $net metal3 [expr {$width - 0.3}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    }
    foreach column $slicer::columns {
        lassign $column net x
        if {[string match trim* $net]} {
            slicer::port $net metal4 [expr {$x - 0.1}] [expr {$height - 0.3}] [expr {$x + 0.1}] $height
        }
    }
    slicer::port vss metal4 [expr {$x_vss - 0.1}] 0 [expr {$x_vss + 0.1}] 0.3
    slicer::port vdd metal4 [expr {$x_vdd - 0.1}] 0 [expr {$x_vdd + 0.1}] 0.3
    return $slicer::errors
}
