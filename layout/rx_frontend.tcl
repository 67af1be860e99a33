# run by make layout with the kit's magicrc, in microns throughout

units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

proc pad {layer x y {s 0.42}} {
    rect $layer [expr {$x - $s / 2}] [expr {$y - $s / 2}] [expr {$x + $s / 2}] [expr {$y + $s / 2}]
}

proc cut {layer x y {s 0.2}} {
    pad $layer $x $y $s
}

# via stack with its landing pads
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        pad metal$level $x $y
        pad metal[expr {$level + 1}] $x $y
        cut via$level $x $y
    }
}

# each device is generated once, and its bounding box kept for place_ll
proc device {name generator args} {
    global bbox
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent 0 0
    select cell [lindex [instance list self] end]
    set bbox($def) [box values]
    delete
    select clear
    return $def
}

proc place {def x y {orientation 0}} {
    box $x $y $x $y
    getcell $def $orientation child 0 0 parent $x $y
    select clear
}

proc place_ll {def x y} {
    global bbox
    lassign $bbox($def) llx lly
    place $def [expr {$x - $llx}] [expr {$y - $lly}]
}

proc port_label {name layer x y} {
    global port_index
    box $x $y $x $y
    label $name c $layer
    port make [incr port_index]
}

# the slicer cell comes first, from its own script
source [file join [file dirname [info script]] rx_frontend_slicer.tcl]
set slicer_errors [draw_slicer]
if {[llength $slicer_errors] > 0} {
    foreach error $slicer_errors {puts stderr "slicer: $error"}
    quit -noprompt
}

set port_index 0
load rx_frontend -silent

# devices
set pmos [device unit_p sg13_lv_pmos w 2 l 0.18 nf 7 m 1 guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0]
set nmos [device unit_n sg13_lv_nmos w 2 l 0.18 nf 5 m 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0]
set res_short [device res_short rppd w 0.5 l 18 m 1 nx 1 bar 0 guard 0 vias 0]
set res_long [device res_long rppd w 0.5 l 20.5 m 1 nx 1 bar 0 guard 0 vias 0]
set res_feedback [device res_feedback rppd w 2 l 1.8 m 1 nx 1 bar 0 guard 0 vias 0]
set cap_coupling [device cap_coupling cap_cmim w 30 l 120 lmax 120]
set cap_replica [device cap_replica cap_cmim w 30 l 30]
set cap_replica_decouple [device cap_replica_decouple cap_cmim w 36 l 36 lmax 36 wmax 36]
set cap_decouple [device cap_decouple cap_cmim w 20 l 20]

# inverter row: dummy, four tia, two replica, four tia, dummy
set pitch 5.0
set yp 3.4
set roles {dummy tia tia tia tia replica replica tia tia tia tia dummy}
for {set i 0} {$i < 12} {incr i} {
    set x($i) [expr {-27.5 + $pitch * $i}]
}
set left [expr {$x(0) - 2.5}]
set right [expr {$x(11) + 2.5}]

for {set i 0} {$i < 12} {incr i} {
    place $nmos $x($i) 0
    place $pmos $x($i) $yp
    set dummy [expr {[lindex $roles $i] eq "dummy"}]

    # nmos sources on vss, drains on the output, dummies wholly on vss
    for {set k 0} {$k < 6} {incr k} {
        set xc [expr {$x($i) - 1.4 + 0.56 * $k}]
        if {$k % 2 == 1 || $dummy} {
            cut via1 $xc -0.55
        } else {
            cut via1 $xc 0.6
        }
    }

    # pmos sources on vdd, drains on the output
    for {set k 0} {$k < 8} {incr k} {
        set xc [expr {$x($i) - 1.96 + 0.56 * $k}]
        if {$k % 2 == 1 || $dummy} {
            cut via1 $xc [expr {$yp + 0.5}]
        } else {
            cut via1 $xc [expr {$yp - 0.55}]
        }
    }

    if {$dummy} {
        rect metal2 [expr {$x($i) - 0.7}] -1.1 [expr {$x($i) + 0.7}] -0.55
        rect metal2 [expr {$x($i) - 0.7}] [expr {$yp + 0.5}] [expr {$x($i) + 0.7}] [expr {$yp + 1.1}]
    }
}

# rails, taps and straps
hwire metal2 -0.55 [expr {$x(0) - 2.2}] [expr {$x(11) + 2.2}] 0.3
hwire metal2 [expr {$yp + 0.5}] [expr {$x(0) - 2.2}] [expr {$x(11) + 2.2}] 0.3
rect psd $left -2.4 $right -1.8
rect psc [expr {$left + 0.2}] -2.25 [expr {$right - 0.2}] -1.95
rect metal1 $left -2.3 $right -1.9
rect nwell [expr {$left - 0.5}] [expr {$yp - 1.405}] [expr {$right + 0.5}] [expr {$yp + 2.8}]
rect nsd $left [expr {$yp + 1.8}] $right [expr {$yp + 2.4}]
rect nsc [expr {$left + 0.2}] [expr {$yp + 1.95}] [expr {$right - 0.2}] [expr {$yp + 2.25}]
rect metal1 $left [expr {$yp + 1.9}] $right [expr {$yp + 2.3}]
for {set i 0} {$i < 11} {incr i} {
    set xs [expr {$x($i) + 2.5}]
    vwire metal1 $xs -2.1 -0.3
    cut via1 $xs -0.55
    vwire metal1 $xs [expr {$yp + 0.25}] [expr {$yp + 2.1}]
    cut via1 $xs [expr {$yp + 0.5}]
}

# gate and output buses of each group
foreach {group first last} {tia 1 4 replica 5 6 tia 7 10 dummy 0 0 dummy 11 11} {
    hwire metal2 -1.15 [expr {$x($first) - 1.4}] [expr {$x($last) + 1.4}] 0.25
    hwire metal2 [expr {$yp + 1.15}] [expr {$x($first) - 1.96}] [expr {$x($last) + 1.96}] 0.25
    if {$group ne "dummy"} {
        hwire metal2 0.6 [expr {$x($first) - 1.6}] [expr {$x($last) + 1.0}] 0.3
        hwire metal2 [expr {$yp - 0.55}] [expr {$x($first) - 2.2}] [expr {$x($last) + 1.6}] 0.3
    }
}

# trunks above the row
# vss runs between tia_out and ref out to the slicers, as a shield
array set trunk {in 7.6 out 8.8 pg 10.0 vss 11.2 ref 12.4 pg_r 13.6}
proc drop {x y net} {
    global trunk
    vwire metal3 $x $y $trunk($net)
    stack $x $trunk($net) 3 4
}

# row to trunks, mirrored about the replica
foreach {xs net} [list [expr {$x(1) + 2.5}] in [expr {$x(9) + 2.5}] in] {
    stack $xs -1.15 2 3
    drop $xs -1.15 $net
}
foreach xs [list [expr {$x(2) + 2.5}] [expr {$x(8) + 2.5}]] {
    stack $xs 0.6 2 3
    stack $xs [expr {$yp - 0.55}] 2 3
    drop $xs 0.6 out
}
foreach xs [list [expr {$x(3) + 2.5}] [expr {$x(7) + 2.5}]] {
    stack $xs [expr {$yp + 1.15}] 2 3
    drop $xs [expr {$yp + 1.15}] pg
}
set xs [expr {$x(5) + 2.5}]
stack $xs -1.15 2 3
stack $xs 0.6 2 3
stack $xs [expr {$yp - 0.55}] 2 3
drop $xs -1.15 ref
set xs [expr {$x(6) + 1.12}]
stack $xs [expr {$yp + 1.15}] 2 3
drop $xs [expr {$yp + 1.15}] pg_r

set xs [expr {$right + 1.5}]
hwire metal1 -2.1 $right [expr {$xs + 0.3}]
stack $xs -2.1 1 3
drop $xs -2.1 vss

# bias dividers, four short segments then sixteen long ones
proc divider {x0 y0 first junction last} {
    global res_short res_long bbox
    set pitch 1.2
    set head_low [expr {$y0 + 0.1}]
    set head_high 0.33
    for {set k 0} {$k < 20} {incr k} {
        set xk [expr {$x0 + $pitch * $k}]
        set def [expr {$k < 4 ? $res_short : $res_long}]
        place_ll $def $xk $y0
        set top($k) [expr {$y0 + [lindex $bbox($def) 3] - [lindex $bbox($def) 1]}]
    }
    for {set k 0} {$k < 19} {incr k} {
        set xk [expr {$x0 + $pitch * $k}]
        if {$k % 2 == 0} {
            set yt [expr {min($top($k), $top([expr {$k + 1}]))}]
            rect metal1 [expr {$xk + 0.02}] [expr {$yt - 0.33}] [expr {$xk + $pitch + 0.48}] [expr {$yt - 0.1}]
        } else {
            rect metal1 [expr {$xk + 0.02}] [expr {$y0 + 0.005}] [expr {$xk + $pitch + 0.48}] [expr {$y0 + 0.425}]
        }
    }
    set yh [expr {$y0 + 0.215}]
    foreach {xk net} [list [expr {$x0 + 0.25}] $first [expr {$x0 + 3.5 * $pitch + 0.25}] $junction \
                          [expr {$x0 + 19 * $pitch + 0.25}] $last] {
        rect metal1 [expr {$xk - 0.23}] [expr {$y0 + 0.005}] [expr {$xk + 0.23}] [expr {$y0 + 0.425}]
        stack $xk $yh 1 3
        drop $xk $yh $net
    }
}
divider -25.4 16.0 in pg vss
divider 2.6 16.0 ref pg_r vss

# tia feedback resistor, out to in
place_ll $res_feedback -32.0 16.0
set top_feedback [expr {16.0 + [lindex $bbox($res_feedback) 3] - [lindex $bbox($res_feedback) 1]}]
stack -31.0 16.215 1 3
drop -31.0 16.215 in
set yh [expr {$top_feedback - 0.215}]
hwire metal1 $yh -31.0 -28.6 0.3
stack -28.8 $yh 1 3
drop -28.8 $yh out

# trunks, each over the span of its drops
foreach {net x1 x2} {in -63.0 21.0 out -29.2 16.0 pg -21.4 65.0 ref -40.0 28.0 pg_r -30.5 8.0 vss -65.4 65.4} {
    hwire metal4 $trunk($net) $x1 $x2 0.4
}

# tia coupling capacitor over the dividers, turned on its side
place $cap_coupling 0 32.5 90
rect metal5 -63.0 7.2 -60.2 20.0
stack -62.5 $trunk(in) 4 5
rect metal6 58.0 18.0 64.5 20.0
rect metal6 62.5 10.2 64.5 20.0
rect metal5 62.8 9.6 64.2 12.2
cut via5 63.5 11.5 0.62
stack 63.5 $trunk(pg) 4 5

# replica capacitors and reference decoupling
# The plates with vss at the bottom lie over the tia units, so ref never faces the tia's nets.
proc top_plate {x net} {
    global trunk
    set yv [expr {$trunk($net) + 1.1}]
    rect metal6 [expr {$x - 1.0}] 3.0 [expr {$x + 1.0}] [expr {$yv + 0.9}]
    rect metal5 [expr {$x - 0.7}] [expr {$trunk($net) - 0.4}] [expr {$x + 0.7}] [expr {$yv + 0.5}]
    cut via5 $x $yv 0.62
    stack $x $trunk($net) 4 5
}

proc bottom_plate {x net} {
    global trunk
    rect metal5 [expr {$x - 0.5}] 5.9 [expr {$x + 0.5}] [expr {$trunk($net) + 0.3}]
    stack $x $trunk($net) 4 5
}

place $cap_replica_decouple 0 -12.6
top_plate -6.0 ref
bottom_plate 16.0 vss
place $cap_decouple 30.0 -4.6
top_plate 26.5 ref
bottom_plate 38.0 vss
place $cap_replica -41.0 -9.6
top_plate -30.0 pg_r
bottom_plate -35.0 ref

# slicer pins, from the slicer's own script and in its coordinates
foreach name {inp inn clk q qb vss vdd trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6]} {
    if {![dict exists $slicer::pins $name]} {
        puts stderr "slicer: no pin $name"
        quit -noprompt
    }
    lassign [dict get $slicer::pins $name] layer x1 y1 x2 y2
    set slicer_pins($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Magic ignores a box that is not in the loaded cell's coordinates, so one is set after each load.
load slicer
box 0 0 0 0
select top cell
set slicer_width [lindex [box values] 2]
select clear
load rx_frontend
box 0 0 0 0

# slicers mirrored about the ref and tia_out pair, the even one on the left
set slicer_x 67.5
set slicer_y -1.0
place slicer $slicer_x $slicer_y
place slicer [expr {-$slicer_x}] $slicer_y h

proc pin {name} {
    global slicer_pins
    return $slicer_pins($name)
}

proc port_pending {name layer x y} {
    global pending_ports
    set pending_ports($name) [list $layer $x $y]
}

# one side of the block, sign +1 for the odd slicer and -1 for the mirrored even one
proc slicer_side {sign clock trim q qb} {
    global slicer_x slicer_y slicer_width trunk
    set edge [expr {$sign * $slicer_x}]
    set outer [expr {$sign * ($slicer_x + $slicer_width)}]

    # ref to inp, tia_out to inn
    lassign [pin inp] px py
    set y_inp [expr {$slicer_y + $py}]
    set x_ref [expr {$edge - $sign * 1.5}]
    hwire metal4 $trunk(ref) 0 $x_ref 0.4
    rect metal4 [expr {$x_ref - 0.21}] [expr {$trunk(ref) - 0.2}] [expr {$x_ref + 0.21}] [expr {$y_inp + 0.21}]
    stack $x_ref $y_inp 3 4
    hwire metal3 $y_inp $x_ref [expr {$edge + $sign * 0.3}] 0.2
    lassign [pin inn] px py
    set y_inn [expr {$slicer_y + $py}]
    set x_out [expr {$edge - $sign * 0.6}]
    hwire metal4 $trunk(out) 0 $x_out 0.4
    vwire metal4 $x_out $trunk(out) $y_inn 0.3
    rect metal4 [expr {$x_out - 0.15}] [expr {$y_inn - 0.21}] [expr {$x_out + 0.15}] [expr {$y_inn + 0.21}]
    rect metal3 [expr {$x_out - 0.15}] [expr {$y_inn - 0.15}] [expr {$x_out + 0.15}] [expr {$y_inn + 0.15}]
    cut via3 $x_out $y_inn
    hwire metal3 $y_inn $x_out [expr {$edge + $sign * 0.3}] 0.2

    # supplies under the slicer
    lassign [pin vss] px
    set x_vss [expr {$edge + $sign * $px}]
    vwire metal4 $x_vss [expr {$slicer_y + 0.3}] -2.3 0.2
    hwire metal4 -2.1 [expr {$sign * 31.5}] $x_vss 0.6
    lassign [pin vdd] px
    set x_vdd [expr {$edge + $sign * $px}]
    vwire metal4 $x_vdd [expr {$slicer_y + 0.3}] -3.2 0.2
    hwire metal4 -3.0 [expr {$sign * 33.0}] $x_vdd 0.6

    # clock between vss shields
    # The clock steps up to metal4 to cross the tie that joins both shields to vss.
    lassign [pin clk] px py
    set y_clock [expr {$slicer_y + $py}]
    set x_end [expr {$outer + $sign * 3.0}]
    set x_via [expr {$outer + $sign * 1.0}]
    hwire metal3 $y_clock [expr {$edge + $sign * ($px - 0.1)}] $x_via 0.2
    stack $x_via $y_clock 3 4
    hwire metal4 $y_clock $x_via $x_end 0.3
    set x_shield [expr {$outer + $sign * 1.6}]
    foreach offset {-0.55 0.55} {
        hwire metal3 [expr {$y_clock + $offset}] [expr {$outer + $sign * 0.2}] $x_shield 0.2
    }
    vwire metal3 $x_shield -2.2 [expr {$y_clock + 0.65}] 0.2
    set x_tie [expr {$x_vss - $sign * 0.6}]
    hwire metal3 -2.1 $x_tie [expr {$x_shield + $sign * 0.1}] 0.2
    stack $x_tie -2.1 3 4
    port_pending $clock metal4 [expr {$x_end - $sign * 0.3}] $y_clock

    # outputs at the outer side
    foreach {name net} [list q $q qb $qb] {
        lassign [pin $name] px py
        set y_pin [expr {$slicer_y + $py}]
        hwire metal3 $y_pin [expr {$edge + $sign * ($px - 0.1)}] $x_end 0.2
        port_pending $net metal3 [expr {$x_end - $sign * 0.3}] $y_pin
    }

    # trims at the top edge
    for {set k 0} {$k < 7} {incr k} {
        lassign [pin trim\[$k\]] px py
        set x_pin [expr {$edge + $sign * $px}]
        vwire metal4 $x_pin [expr {$slicer_y + $py - 0.1}] [expr {$slicer_y + $py + 1.5}] 0.2
        port_pending $trim\[$k\] metal4 $x_pin [expr {$slicer_y + $py + 1.2}]
    }
}

slicer_side 1 clkb trim_odd q_odd qb_odd
slicer_side -1 clk trim_even q_even qb_even

# row supplies onto the slicers' buses
foreach sign {1 -1} {
    set x_vss [expr {$sign * 31.5}]
    if {$sign < 0} {
        hwire metal1 -2.1 $left [expr {$x_vss - 0.3}]
        stack $x_vss -2.1 1 3
    }
    stack $x_vss -2.1 3 4
    set x_vdd [expr {$sign * 33.0}]
    hwire metal1 [expr {$yp + 2.1}] [expr {$sign * 29.5}] [expr {$x_vdd + $sign * 0.3}]
    stack $x_vdd [expr {$yp + 2.1}] 1 3
    stack $x_vdd -3.0 3 4
    vwire metal3 $x_vdd -3.0 [expr {$yp + 2.1}]
}

# ports in the schematic's order
port_label in metal4 -50.0 $trunk(in)
port_label tia_out metal4 -25.0 $trunk(out)
port_label ref metal4 -30.0 $trunk(ref)
set names {clk clkb}
foreach side {even odd} {
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend names trim_$side\[$k\]
    }
}
lappend names q_even qb_even q_odd qb_odd
foreach name $names {
    port_label $name {*}$pending_ports($name)
}
port_label vdd metal1 [expr {$left + 1.0}] [expr {$yp + 2.1}]
port_label vss metal1 [expr {$left + 1.0}] -2.1

select top cell
if {[info exists ::env(LAYOUT_OUT)]} {
    gds write $::env(LAYOUT_OUT)
}
quit -noprompt
