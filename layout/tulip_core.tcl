# tulip_core layout: kit device generators placed by hand, wired with plain paint

drc off
cellname rename (UNNAMED) tulip_core
load tulip_core

# Drawing helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hline {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pads of 0.3 um by 0.5 um keep every via pad above the Metal2 to Metal5 minimum area.
proc via {number x y {direction v}} {
    set below [expr {$number == 1 ? "metal1" : "metal$number"}]
    set above metal[expr {$number + 1}]
    if {$direction eq "v"} {
        set half_x 0.15
        set half_y 0.25
    } else {
        set half_x 0.25
        set half_y 0.15
    }
    rect $below [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect $above [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    pad via$number $x $y 0.1
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Kit generators
proc mag_rects {cell layer} {
    set file [open $cell.mag]
    set scale 0.01
    set current ""
    set found {}
    while {[gets $file line] >= 0} {
        if {[string match "magscale *" $line]} {
            set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[string match "<< * >>" $line]} {
            set current [lindex $line 1]
        } elseif {$current eq $layer && [string match "rect *" $line]} {
            lappend found [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        }
    }
    close $file
    return $found
}

# Each distinct device is generated once, written out so that its geometry can be read back, and then
# placed by its origin wherever it is needed.
set scratch 0
proc device {generator args} {
    global made scratch
    set key "$generator $args"
    if {![info exists made($key)]} {
        box 0um 0um 0um 0um
        incr scratch
        magic::gencell sg13g2::$generator scratch$scratch {*}$args
        set made($key) [instance list celldef scratch$scratch]
        select cell scratch$scratch
        delete
        writeall force $made($key)
    }
    return $made($key)
}

proc place {name cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# Places a transistor with its origin at (x, y) and returns its contact stripes and gate pad in
# absolute coordinates.  Stripes are listed left to right, drains at even positions.
proc mos {name generator w l nf x y options} {
    set cell [device $generator w $w l $l nf $nf doports 0 guard 0 conn_gates 1 viagate 0 {*}$options]
    place $name $cell $x $y
    set stripes {}
    foreach type {ndiffc pdiffc hvndiffc} {
        foreach r [mag_rects $cell $type] {
            lappend stripes [list [expr {$x + ([lindex $r 0] + [lindex $r 2]) / 2}] \
                [expr {$y + [lindex $r 1]}] [expr {$y + [lindex $r 3]}]]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [mag_rects $cell polycont]
    set gx1 [tcl::mathfunc::min {*}[lmap r $gates {lindex $r 0}]]
    set gx2 [tcl::mathfunc::max {*}[lmap r $gates {lindex $r 2}]]
    set gy1 [lindex $gates 0 1]
    set gy2 [lindex $gates 0 3]
    return [dict create x [lmap s $stripes {lindex $s 0}] \
        y1 [lindex $stripes 0 1] y2 [lindex $stripes 0 2] \
        gx1 [expr {$x + $gx1 - 0.05}] gx2 [expr {$x + $gx2 + 0.05}] \
        gy1 [expr {$y + $gy1}] gy2 [expr {$y + $gy2}] gy [expr {$y + ($gy1 + $gy2) / 2}]]
}

proc drains {device} {
    set found {}
    foreach {x -} [dict get $device x] {lappend found $x}
    return [lsearch -all -inline -not $found {}]
}

proc sources {device} {
    set found {}
    foreach {- x} [dict get $device x] {lappend found $x}
    return [lsearch -all -inline -not $found {}]
}

# Extends stripes on metal1 (sources) or metal2 (drains) from the middle of the contact to y.
proc extend {layer xs device y} {
    set middle [expr {([dict get $device y1] + [dict get $device y2]) / 2}]
    foreach x $xs {
        if {$y < $middle} {
            vline $layer $x $y $middle [expr {$layer eq "metal1" ? 0.16 : 0.2}]
        } else {
            vline $layer $x $middle $y [expr {$layer eq "metal1" ? 0.16 : 0.2}]
        }
    }
}

proc gate_bar {device {x1 {}} {x2 {}}} {
    if {$x1 eq ""} {set x1 [dict get $device gx1]}
    if {$x2 eq ""} {set x2 [dict get $device gx2]}
    rect metal1 [expr {min($x1, [dict get $device gx1])}] [dict get $device gy1] \
        [expr {max($x2, [dict get $device gx2])}] [dict get $device gy2]
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

proc hvptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# Device options
set gate_top {topc 1 botc 0 viasrc 0 viadrn 100}
set gate_bottom {topc 0 botc 1 viasrc 0 viadrn 100}
set follower {topc 0 botc 1 viasrc 100 viadrn 0}
set dummy_top {topc 1 botc 0 viasrc 0 viadrn 0}
set dummy_bottom {topc 0 botc 1 viasrc 0 viadrn 0}
set load_top {topc 1 botc 0 viasrc 0 viadrn 0}
set load_bottom {topc 0 botc 1 viasrc 0 viadrn 0}

# Rails and levels
set vss_rail -2.75
set vring_bus 1.01
set vrep_line 0.3

# ---------------------------------------------------------------- followers and cascodes
# One row each: dummy, four main fingers, the replica finger, four main fingers, dummy.  The rows share
# their x positions, so every cascode finger sits over its follower finger.
set dummy_left 1.5
set main_left 4.475
set replica 7.45
set main_right 10.425
set dummy_right 13.4

set follower_y 5.6
set channel 9.35
set cascode_y 16.095

set fl [mos xm1a sg13_hv_nmos 6 0.45 4 $main_left $follower_y $follower]
set fr [mos xm1b sg13_hv_nmos 6 0.45 4 $main_right $follower_y $follower]
set fp [mos xm3 sg13_hv_nmos 6 0.45 1 $replica $follower_y $follower]
set fdl [mos xd1 sg13_hv_nmos 6 0.45 1 $dummy_left [expr {$follower_y + 0.19}] $dummy_top]
set fdr [mos xd2 sg13_hv_nmos 6 0.45 1 $dummy_right [expr {$follower_y + 0.19}] $dummy_top]

set cl [mos xm2a sg13_hv_nmos 12 0.45 4 $main_left $cascode_y $gate_top]
set cr [mos xm2b sg13_hv_nmos 12 0.45 4 $main_right $cascode_y $gate_top]
set cp [mos xm4 sg13_hv_nmos 12 0.45 1 $replica $cascode_y $gate_top]
set cdl [mos xd3 sg13_hv_nmos 12 0.45 1 $dummy_left [expr {$cascode_y - 0.19}] $dummy_bottom]
set cdr [mos xd4 sg13_hv_nmos 12 0.45 1 $dummy_right [expr {$cascode_y - 0.19}] $dummy_bottom]

# dmain between the rows, bridged on metal2 over the replica's own drain jog
foreach device [list $fl $fr] {extend metal1 [drains $device] $device [expr {$channel + 0.15}]}
foreach device [list $cl $cr] {extend metal1 [sources $device] $device [expr {$channel - 0.15}]}
extend metal1 [drains $fp] $fp [expr {$channel + 0.15}]
extend metal1 [sources $cp] $cp [expr {$channel - 0.15}]
hline metal1 $channel [expr {$main_left - 1.74}] [expr {$replica - 1.05}]
hline metal1 $channel [expr {$replica + 1.05}] [expr {$main_right + 1.74}]
hline metal1 $channel [expr {$replica - 0.495}] [expr {$replica + 0.495}]
hline metal2 $channel [expr {$replica - 1.35}] [expr {$replica + 1.35}]
via 1 [expr {$replica - 1.2}] $channel
via 1 [expr {$replica + 1.2}] $channel

# dummies: every terminal on the guard ring
foreach device [list $fdl $fdr $cdl $cdr] {
    set xs [dict get $device x]
    rect metal1 [expr {[lindex $xs 0] - 0.08}] [expr {min([dict get $device y1], [dict get $device gy1])}] \
        [expr {[lindex $xs 1] + 0.08}] [expr {max([dict get $device y2], [dict get $device gy2])}]
}
foreach device [list $fdl $cdl] {rect metal1 0.03 [dict get $device gy1] [dict get $device gx2] [dict get $device gy2]}
foreach device [list $fdr $cdr] {rect metal1 [dict get $device gx1] [dict get $device gy1] 14.93 [dict get $device gy2]}

# guard ring
set ring_bottom 1.58
set ring_top 22.74
hvptap 0.0 $ring_bottom 14.96 [expr {$ring_bottom + 0.36}]
hvptap 0.0 $ring_top 14.96 [expr {$ring_top + 0.36}]
hvptap 0.0 $ring_bottom 0.36 [expr {$ring_top + 0.36}]
hvptap 14.6 $ring_bottom 14.96 [expr {$ring_top + 0.36}]

# vg and vcas leave the ring at the left, over the dummies.  Their via pads are only 0.21 um tall, because
# the gate pads sit 0.21 um from the contact stripes.
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    pad via1 $x $y 0.1
}

set x [expr {[lindex [dict get $fl x] 0] + 0.185}]
gate_bar $fl [expr {$x - 0.15}] [dict get $fr gx2]
gate_via $x [dict get $fl gy]
hline metal2 [dict get $fl gy] -1.3 $x

# vcas crosses the cascode drains on metal3
set x [lindex [sources $cl] 0]
gate_bar $cl {} [dict get $cr gx2]
gate_via $x [dict get $cl gy]
via 2 $x [dict get $cl gy]
hline metal3 [dict get $cl gy] -1.15 [expr {$x + 0.15}]
via 2 -1.0 [dict get $cl gy]

# vring: follower sources down to the metal3 bus
foreach device [list $fl $fr] {
    extend metal2 [sources $device] $device $vring_bus
    foreach x [sources $device] {via 2 $x $vring_bus}
}

# vdd33: cascode drains up to the metal2 bus
set vdd33_bus 23.69
foreach device [list $cl $cr $cp] {extend metal2 [drains $device] $device [expr {$vdd33_bus + 0.19}]}
hline metal2 $vdd33_bus [expr {$main_left - 1.76}] 35.71 0.38

# ---------------------------------------------------------------- sinks
# XM5 in two halves of four fingers with XM6 between them.  XM6's drain lines up with the replica
# follower's source, so vrep runs straight down on metal2.
set sink_y -1.05
set sink_one [expr {$replica + 1.105}]
set sink_left [expr {$sink_one - 4.35}]
set sink_right [expr {$sink_one + 4.35}]
set sl [mos xm5a sg13_lv_nmos 2 1 4 $sink_left $sink_y $gate_top]
set sr [mos xm5b sg13_lv_nmos 2 1 4 $sink_right $sink_y $gate_top]
set so [mos xm6 sg13_lv_nmos 2 1 1 $sink_one $sink_y $gate_top]

foreach device [list $sl $sr $so] {extend metal1 [sources $device] $device [expr {$vss_rail + 0.15}]}
foreach device [list $sl $sr] {
    extend metal2 [drains $device] $device $vring_bus
    foreach x [drains $device] {via 2 $x $vring_bus}
}
set vrep_x [lindex [drains $so] 0]
vline metal2 $vrep_x [dict get $so y1] [dict get $fp y2]
via 2 $vrep_x $vrep_line h
via 3 $vrep_x $vrep_line h

gate_bar $sl 0.9 [dict get $sr gx2]
via 1 0.9 [dict get $sl gy]
hline metal2 [dict get $sl gy] -1.3 0.9

# guard ring down to the vss rail
rect metal1 0.03 $vss_rail 0.33 [expr {$ring_bottom + 0.1}]

# ---------------------------------------------------------------- ring
# Four columns: amplifier diode side (A), amplifier output (B), inverter 1 (C), inverter 2 (D).  NMOS
# below, PMOS above, and between them a channel with one level for each drain net.  Every column's
# drains meet on a metal2 bar at its own level, and metal3 tracks at the same levels carry vo, vp and vm
# across the ring and on to the replica.

# The ring levels alternate with the replica's to keep the ring tracks 1 um apart.  Each ring node is the
# inverse of its neighbour, so their coupling counts twice.
set levels {vod 1.05 rod 1.05 vo 1.65 ro 2.25 vp 2.85 rp 3.45 vm 4.05 rm 4.65}
set pgate 5.25
set nwell_bottom [expr {$pgate - 0.3}]
# The ntap under the rail keeps clear of the PMOS poly ends, where Magic would read poly over nSD as a
# varactor and mark the whole well as thick oxide.
set rail_top [expr {$pgate + 2.4}]

proc level {net} {
    global levels
    return [dict get $levels $net]
}

proc column {device_n device_p net} {
    set y [level $net]
    extend metal2 [drains $device_n] $device_n [expr {$y + 0.15}]
    extend metal2 [drains $device_p] $device_p [expr {$y - 0.15}]
    set xs [concat [drains $device_n] [drains $device_p]]
    hline metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
}

proc strap {x y1 y2 net} {
    vline metal1 $x $y1 $y2 0.3
    via 1 $x [level $net] h
    via 2 $x [level $net] h
}

set ring_bus 16.8
set a 20.5
set b 26.3
set c 32.1
set d 37.9

set xm7 [mos xm7 sg13_lv_nmos 0.5 0.13 8 $a 0 $gate_top]
set xm8 [mos xm8 sg13_lv_nmos 0.5 0.13 8 $b 0 $gate_top]
set xm12 [mos xm12 sg13_lv_nmos 0.5 0.13 8 $c 0 $gate_top]
set xm14 [mos xm14 sg13_lv_nmos 0.5 0.13 8 $d 0 $gate_top]
set xm11 [mos xm11 sg13_lv_nmos 0.75 0.13 8 [expr {($a + $b) / 2}] -1.7 $gate_top]
set xm9 [mos xm9 sg13_lv_pmos 0.75 0.13 8 $a [expr {$pgate + 0.58}] $gate_bottom]
set xm10 [mos xm10 sg13_lv_pmos 0.75 0.13 8 $b [expr {$pgate + 0.58}] $gate_bottom]
set xm13 [mos xm13 sg13_lv_pmos 1 0.13 8 $c [expr {$pgate + 0.705}] $gate_bottom]
set xm15 [mos xm15 sg13_lv_pmos 1 0.13 8 $d [expr {$pgate + 0.705}] $gate_bottom]

column $xm7 $xm9 vod
column $xm8 $xm10 vo
column $xm12 $xm13 vp
column $xm14 $xm15 vm
foreach {x net} [list $b vo $c vp $d vm] {via 2 $x [level $net] h}

# tail
foreach device [list $xm7 $xm8] {extend metal1 [sources $device] $device -0.6}
hline metal1 -0.75 [expr {$a - 2.2}] [expr {$b + 2.2}]
extend metal2 [drains $xm11] $xm11 -0.6
foreach x [drains $xm11] {via 1 $x -0.75 h}
extend metal1 [sources $xm11] $xm11 [expr {$vss_rail + 0.15}]
gate_bar $xm11 $ring_bus
via 1 $ring_bus [dict get $xm11 gy]

# inverter sources and PMOS sources
foreach device [list $xm12 $xm14] {extend metal1 [sources $device] $device [expr {$vss_rail + 0.15}]}
foreach device [list $xm9 $xm10 $xm13 $xm15] {extend metal1 [sources $device] $device [expr {$rail_top - 0.15}]}

# gates
gate_bar $xm7 [expr {$a - 2.9}]
strap [expr {$a - 2.9}] [dict get $xm7 gy1] [level vp] vp
gate_bar $xm8 {} [expr {$b + 2.9}]
strap [expr {$b + 2.9}] [dict get $xm8 gy1] [level vm] vm
set x [lindex [drains $xm9] 0]
gate_bar $xm9 [expr {$x - 0.08}] [dict get $xm10 gx2]
vline metal1 $x [dict get $xm9 gy1] [expr {[dict get $xm9 y1] + 0.1}] 0.16
foreach {device_n device_p x net} [list $xm12 $xm13 [expr {$c + 2.9}] vo $xm14 $xm15 [expr {$d + 2.9}] vp] {
    gate_bar $device_n {} $x
    gate_bar $device_p {} $x
    strap $x [dict get $device_n gy1] [dict get $device_p gy2] $net
}

# vring bus, rail and well
vline metal2 $ring_bus [dict get $xm11 gy1] [expr {$rail_top - 0.15}] 0.6
via 2 $ring_bus $vring_bus
hline metal3 $vring_bus 0.0 [expr {$ring_bus + 0.3}] 0.38
ntap [expr {$a - 2.5}] [expr {$rail_top - 0.48}] [expr {$d + 2.5}] [expr {$rail_top - 0.12}]
hline metal1 [expr {$rail_top - 0.3}] [expr {$ring_bus - 0.15}] [expr {$d + 2.5}]
via 1 $ring_bus [expr {$rail_top - 0.3}]
rect nwell [expr {$a - 3.2}] $nwell_bottom [expr {$d + 3.3}] [expr {$rail_top + 0.2}]

# ---------------------------------------------------------------- replica stages
# The same columns at one finger each, then the gate loads that the ring stages see.
set rep_bus [expr {$d + 3.9}]
set ra [expr {$d + 6.0}]
set rb [expr {$ra + 2.4}]
set rc [expr {$ra + 4.8}]
set rd [expr {$ra + 7.2}]
set l1 [expr {$ra + 9.6}]
set l2 [expr {$ra + 12.0}]
set l3 [expr {$ra + 14.4}]

set xm16 [mos xm16 sg13_lv_nmos 0.5 0.13 1 $ra 0 $gate_top]
set xm17 [mos xm17 sg13_lv_nmos 0.5 0.13 1 $rb 0 $gate_top]
set xm21 [mos xm21 sg13_lv_nmos 0.5 0.13 1 $rc 0 $gate_top]
set xm23 [mos xm23 sg13_lv_nmos 0.5 0.13 1 $rd 0 $gate_top]
set xm25 [mos xm25 sg13_lv_nmos 0.5 0.13 1 $l1 0 $load_top]
set xm27 [mos xm27 sg13_lv_nmos 1 0.13 1 $l2 -0.25 $load_top]
set xm29 [mos xm29 sg13_lv_nmos 0.5 0.13 1 $l3 0 $load_top]
set xm20 [mos xm20 sg13_lv_nmos 0.75 0.13 1 [expr {($ra + $rb) / 2}] -1.7 $gate_top]
set xm18 [mos xm18 sg13_lv_pmos 0.75 0.13 1 $ra [expr {$pgate + 0.58}] $gate_bottom]
set xm19 [mos xm19 sg13_lv_pmos 0.75 0.13 1 $rb [expr {$pgate + 0.58}] $gate_bottom]
set xm22 [mos xm22 sg13_lv_pmos 1 0.13 1 $rc [expr {$pgate + 0.705}] $gate_bottom]
set xm24 [mos xm24 sg13_lv_pmos 1 0.13 1 $rd [expr {$pgate + 0.705}] $gate_bottom]
set xm26 [mos xm26 sg13_lv_pmos 1 0.13 1 $l1 [expr {$pgate + 0.705}] $load_bottom]
set xm28 [mos xm28 sg13_lv_pmos 1 0.13 1 $l2 [expr {$pgate + 0.705}] $load_bottom]

column $xm16 $xm18 rod
column $xm17 $xm19 ro
column $xm21 $xm22 rp
column $xm23 $xm24 rm
foreach {x net} [list $rb ro $rc rp $rd rm] {via 2 [expr {$x - 0.255}] [level $net] h}

# replica tail
foreach device [list $xm16 $xm17] {extend metal1 [sources $device] $device -0.6}
hline metal1 -0.75 [expr {$ra - 0.5}] [expr {$rb + 0.5}]
extend metal2 [drains $xm20] $xm20 -0.6
via 1 [lindex [drains $xm20] 0] -0.75 h
extend metal1 [sources $xm20] $xm20 [expr {$vss_rail + 0.15}]
gate_bar $xm20 $rep_bus
via 1 $rep_bus [dict get $xm20 gy]

# sources, and the loads with drain and source on the rails
foreach device [list $xm21 $xm23] {extend metal1 [sources $device] $device [expr {$vss_rail + 0.15}]}
foreach device [list $xm18 $xm19 $xm22 $xm24] {extend metal1 [sources $device] $device [expr {$rail_top - 0.15}]}
foreach device [list $xm25 $xm27 $xm29] {extend metal1 [dict get $device x] $device [expr {$vss_rail + 0.15}]}
foreach device [list $xm26 $xm28] {extend metal1 [dict get $device x] $device [expr {$rail_top - 0.15}]}

# replica gates
gate_bar $xm16 [expr {$ra - 1.2}]
strap [expr {$ra - 1.2}] [dict get $xm16 gy1] [level vp] vp
gate_bar $xm17 {} [expr {$rb + 1.2}]
strap [expr {$rb + 1.2}] [dict get $xm17 gy1] [level vm] vm
gate_bar $xm18 [expr {[lindex [drains $xm18] 0] - 0.08}] [dict get $xm19 gx2]
set x [lindex [drains $xm18] 0]
vline metal1 $x [dict get $xm18 gy1] [expr {[dict get $xm18 y1] + 0.1}] 0.16
foreach {device_n device_p x net} [list $xm21 $xm22 [expr {$rc + 1.2}] vo $xm23 $xm24 [expr {$rd + 1.2}] vp \
        $xm25 $xm26 [expr {$l1 + 1.2}] ro $xm27 $xm28 [expr {$l2 + 1.2}] rp] {
    gate_bar $device_n {} $x
    gate_bar $device_p {} $x
    strap $x [dict get $device_n gy1] [dict get $device_p gy2] $net
}
gate_bar $xm29 {} [expr {$l3 + 1.2}]
strap [expr {$l3 + 1.2}] [dict get $xm29 gy1] [level rm] rm

# vrep bus, rail and well
vline metal2 $rep_bus [dict get $xm20 gy1] [expr {$rail_top - 0.15}] 0.6
via 2 $rep_bus $vrep_line h
via 3 $rep_bus $vrep_line h
hline metal4 $vrep_line [expr {$vrep_x - 0.15}] [expr {$rep_bus + 0.15}]
ntap [expr {$ra - 0.7}] [expr {$rail_top - 0.48}] [expr {$l2 + 0.7}] [expr {$rail_top - 0.12}]
hline metal1 [expr {$rail_top - 0.3}] [expr {$rep_bus - 0.15}] [expr {$l2 + 0.7}]
via 1 $rep_bus [expr {$rail_top - 0.3}]
rect nwell [expr {$ra - 1.7}] $nwell_bottom [expr {$l2 + 1.2}] [expr {$rail_top + 0.2}]

# ring and replica tracks, all three ring nodes over the same span
set track_start [expr {$a - 3.4}]
set track_end [expr {$l3 + 1.7}]
foreach net {vo vp vm} {hline metal3 [level $net] $track_start $track_end 0.2}
hline metal3 [level ro] [expr {$rb - 0.4}] [expr {$l1 + 1.5}] 0.2
hline metal3 [level rp] [expr {$rc - 0.4}] [expr {$l2 + 1.5}] 0.2
hline metal3 [level rm] [expr {$rd - 0.4}] [expr {$l3 + 1.5}] 0.2

# vss rail with its substrate ties
ptap 0.0 [expr {$vss_rail - 0.18}] [expr {$l3 + 2.0}] [expr {$vss_rail + 0.18}]

# ---------------------------------------------------------------- gate filter
# rhigh across the top, vcas end at the left; the MIM cap sits over the follower rows.
set rhigh [device rhigh w 0.5 l 36 m 1 nx 1 bar 0]
set rhigh_y 25.6
place xr1 $rhigh 17.28 $rhigh_y 90
vline metal2 -1.0 [dict get $cl gy1] $rhigh_y 0.3
vline metal2 35.56 $vdd33_bus $rhigh_y 0.3

set cmim [device cap_cmim w 14 l 14]
place xc1 $cmim 7.5 14.0
rect metal6 -2.2 18.9 2.5 20.8
place xv1 [device via metalbot metal2 metaltop metal6] -1.0 19.85
place xv2 [device via metalbot metal1 metaltop metal5] 14.78 14.0
vline metal2 -1.0 19.85 [dict get $cl gy1] 0.3

# ---------------------------------------------------------------- ports
port_label vdd33 metal2 30.0 $vdd33_bus 30.0 $vdd33_bus 1
port_label vss metal1 5.0 $vss_rail 5.0 $vss_rail 2
port_label vg metal2 -1.0 [dict get $fl gy] -1.0 [dict get $fl gy] 3
port_label vsink metal2 -1.0 [dict get $sl gy] -1.0 [dict get $sl gy] 4
port_label vring metal3 14.0 $vring_bus 14.0 $vring_bus 5
port_label vrep metal4 30.0 $vrep_line 30.0 $vrep_line 6
port_label vp metal3 [expr {$track_end - 0.5}] [level vp] [expr {$track_end - 0.5}] [level vp] 7

select top cell
writeall force
gds write tulip_core.gds
quit -noprompt
