# sar_comparator layout

# Start a clean cell in a folder of its own
# The GDS goes to build/layout and the Magic views of the cell and its
# generated devices to build/layout/sar_comparator.
file mkdir build/layout/sar_comparator
cd build/layout/sar_comparator
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
load sar_comparator
snap internal
units microns

# Cell outline and symmetry axis
# Every x below is measured from the vertical axis. The P half (INP, DP, LP)
# lies left of it and the N half right of it, drawn by one procedure as exact
# mirror images, so that each differential pair sees the same geometry. The
# tail bias sits in a block of its own left of the core.
set core_half 7.2
set bias_width 35.6
set width [expr {$bias_width + 2 * $core_half}]
set axis [expr {$bias_width + $core_half}]

# Device sizes, as in the schematic
# The generator centres each device on the 5 nm grid, so the pair's
# 1.625 um fingers are drawn 1.63 um wide, 0.3 % more, inside the LVS tolerance.
set pair_width 1.625
set pair_half 0.815
set latch_n_width 0.75
set latch_n_length 0.3

# Set the box in um, rounded to the grid, with x taken from the axis
proc setbox {x1 y1 x2 y2} {
    set xa [expr {$::axis + min($x1, $x2)}]
    set xb [expr {$::axis + max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box {*}[lmap value [list $xa $ya $xb $yb] {format %.3fum $value}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangle of a given size centred on a point
proc patch {layer x y sizex sizey} {
    set hx [expr {$sizex / 2.0}]
    set hy [expr {$sizey / 2.0}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Stack vias from one metal to another at a point
# Each cut is 0.2 um square with a landing of 0.3 um along the wire it
# meets (orient h or v), which gives the 0.05 um end enclosure on one axis.
# Metal1 landings are 0.26 um wide because Via1 needs 0.01 um on every side.
# The metals between the two ends meet no wire, so they are 0.72 um long to
# reach the 0.144 um2 minimum area.
proc stack {x y from to {orient h}} {
    set cuts {0 {} 1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {set across 0.26} else {set across 0.2}
        if {$level > $from && $level < $to} {set along 0.72} else {set along 0.3}
        if {$orient eq "h"} {
            patch metal$level $x $y $along $across
        } else {
            patch metal$level $x $y $across $along
        }
        if {$level < $to} {
            patch [dict get $cuts $level] $x $y 0.2 0.2
        }
    }
}

# Place a kit device with its origin at a point
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    setbox $x $y $x $y
    getcell $def child 0 0
    identify $name
    select clear
}

# Place a MOS by its channel centre, with the gate contact above or below
# With one gate contact the kit centres the cell, not the channel, so the
# channel sits 0.095 um off the origin, away from the contact. Source and
# drain get no vias, because every strip is joined by the wiring below.
proc mos {name device x y w l gate args} {
    set common [list w $w l $l viasrc 0 viadrn 0 viagate 0]
    if {$gate eq "below"} {
        place $name $device $x [expr {$y - 0.095}] {*}$common topc 0 botc 1 {*}$args
    } else {
        place $name $device $x [expr {$y + 0.095}] {*}$common topc 1 botc 0 {*}$args
    }
}

# Place copies of one rppd strip, turned to run along x, centred on points
# The heads get single contacts, because the generator's metal1 does not
# enclose a bar contact by the 0.05 um of CntB.h1.
proc resistors {prefix x ys} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd ${prefix}0 w 0.5 l 33 bar 0 guard 0 vias 0
    select cell ${prefix}0
    set def [instance list celldef ${prefix}0]
    delete
    set index 1
    foreach y $ys {
        setbox $x $y $x $y
        getcell $def 90 child 0 0
        identify $prefix$index
        select clear
        incr index
    }
}

# Draw a row of substrate or well tie with its contacts and metal1
proc tierow {diffusion contact x1 x2 y1 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Label a port on a metal shape
proc pin {name layer x1 y1 x2 y2 index} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Label an inner net so that probes and faults keep its name
proc netlabel {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# Rows and routing heights, in um from the bottom edge
set nrow_bottom 1.2
set prow_bottom 4.5
set vdd_low 6.6
set latch_p_bottom 7.2
set latch_n_bottom 11.9
set vss_high 16.45
set vdd_high 17.6
set switch_gate 18.18
set switch_bottom [expr {$switch_gate + 0.22}]
set head_bus 19.66
set source_gate 20.07
set source_bottom [expr {$source_gate + 0.22}]
set tail_bus 23.5
set pair_y [expr {$tail_bus + 1.15}]
set own_track [expr {$pair_y + 0.45}]
set other_track [expr {$pair_y - 0.45}]
set gate_own [expr {$pair_y + 1.45}]
set gate_other [expr {$pair_y + 2.35}]
set gate_pad [expr {$pair_y + $pair_half + 0.22}]
set height [expr {$gate_other + 0.9}]

# Routing heights between the inverter rows
set clock_low 2.0
set clock_in 2.45
set cross_from_n 2.9
set cross_from_p 3.35
set jog_track 3.35
set latch_tap 3.8

# Routing heights between the latch rows
# The latch nodes cross between two VDD shields, so that neither clock
# track runs beside one of them alone.
set clki_track 8.7
set shield_low 9.15
set cross_low 9.6
set cross_high 10.05
set shield_high 10.5
set clkb_track 10.95
set drain_jog 11.4

# Draw one half of the comparator
# The side is -1 for the P half and +1 for the N half. Every x in the body is
# a distance from the axis, and own and other name the nets of this half and
# of the other half.
proc half {side own other} {
    global nrow_bottom prow_bottom vdd_low latch_p_bottom latch_n_bottom
    global vss_high vdd_high pair_y pair_half own_track other_track gate_own gate_other gate_pad
    global clock_in cross_from_n cross_from_p jog_track latch_tap tail_bus
    global clki_track cross_low cross_high clkb_track drain_jog latch_n_width latch_n_length
    global shield_low shield_high
    set s $side
    set l [string tolower $own]
    if {$own eq "P"} {
        set clock {xmcp1 xmcn1}
        set chain a
        set nand b
    } else {
        set clock {xmcp2 xmcn2}
        set chain b
        set nand a
    }

    puts "sar_comparator: drawing the $own half"

    # Place the inverter columns, NMOS gates up and PMOS gates down
    # The clock inverter sits by the axis and the latch buffers by the edge,
    # with the NAND between, so that no latch node passes the clock buffer.
    # Each column's output strip faces the next column of its chain, and its
    # input arrives on metal1 from the other side.
    set columns [list \
        0.75 [lindex $clock 0] 1.0 [lindex $clock 1] 0.5 \
        2.0 xm${nand}p2 0.6 xm${nand}n2 0.6 \
        3.2 xm${nand}p1 0.6 xm${nand}n1 0.6 \
        4.4 xmd${chain}2p 0.3 xmd${chain}2n 0.6 \
        5.6 xmd${chain}1p 0.6 xmd${chain}1n 0.3]
    foreach {x pname pw nname nw} $columns {
        mos $pname sg13_lv_pmos [expr {$s * $x}] [expr {$prow_bottom + $pw / 2.0}] $pw 0.13 below
        mos $nname sg13_lv_nmos [expr {$s * $x}] [expr {$nrow_bottom + $nw / 2.0}] $nw 0.13 above
        set ngate [expr {$nrow_bottom + $nw + 0.14}]
        set pgate [expr {$prow_bottom - 0.14}]
        rect metal1 [expr {$s * $x - 0.13}] $ngate [expr {$s * $x + 0.13}] $pgate
    }

    # Tie sources to the rails
    foreach {x pw nw} {1.005 1.0 0.5  1.745 0.6 0.6  3.455 0.6 -1  4.655 0.3 0.6  5.855 0.6 0.3} {
        set xs [expr {$s * $x}]
        rect metal1 [expr {$xs - 0.13}] [expr {$prow_bottom + 0.07}] [expr {$xs + 0.13}] [expr {$vdd_low + 0.1}]
        if {$nw > 0} {
            rect metal1 [expr {$xs - 0.13}] 0.2 [expr {$xs + 0.13}] [expr {$nrow_bottom + $nw - 0.07}]
        }
    }

    # Join the NAND's series node below the NMOS row
    rect metal1 [expr {$s * 3.325}] 0.75 [expr {$s * 3.585}] [expr {$nrow_bottom + 0.3}]
    rect metal1 [expr {$s * 2.125}] 0.75 [expr {$s * 3.585}] 0.95
    rect metal1 [expr {$s * 2.125}] 0.75 [expr {$s * 2.385}] [expr {$nrow_bottom + 0.3}]

    # Join each inverter's drains on metal2
    # The 0.3 um devices get their via off centre, away from their gate contact.
    set dn [expr {$nrow_bottom + 0.3}]
    set dp [expr {$prow_bottom + 0.3}]
    stack [expr {$s * 0.495}] [expr {$nrow_bottom + 0.25}] 1 2 v
    stack [expr {$s * 0.495}] [expr {$prow_bottom + 0.5}] 1 2 v
    rect metal2 [expr {$s * 0.495 - 0.1}] [expr {$nrow_bottom + 0.25}] [expr {$s * 0.495 + 0.1}] [expr {$prow_bottom + 0.5}]
    stack [expr {$s * 2.945}] $dn 1 2 v
    stack [expr {$s * 2.945}] $dp 1 2 v
    stack [expr {$s * 2.255}] $dp 1 2 v
    rect metal2 [expr {$s * 2.945 - 0.1}] 0 [expr {$s * 2.945 + 0.1}] $dp
    rect metal2 [expr {$s * 2.255}] [expr {$dp - 0.1}] [expr {$s * 2.945}] [expr {$dp + 0.1}]
    stack [expr {$s * 4.145}] $dn 1 2 v
    stack [expr {$s * 4.145}] [expr {$prow_bottom + 0.25}] 1 2 v
    patch metal1 [expr {$s * 4.145}] [expr {$prow_bottom + 0.28}] 0.26 0.36
    rect metal2 [expr {$s * 4.145 - 0.1}] $dn [expr {$s * 4.145 + 0.1}] [expr {$prow_bottom + 0.25}]
    stack [expr {$s * 5.345}] 1.25 1 2 v
    patch metal1 [expr {$s * 5.345}] 1.22 0.26 0.36
    stack [expr {$s * 5.345}] $dp 1 2 v
    rect metal2 [expr {$s * 5.345 - 0.1}] 1.25 [expr {$s * 5.345 + 0.1}] $dp

    # Feed each output to the next column's gate
    foreach {from to} {5.345 4.4  4.145 3.2} {
        set jog [expr {$from - 0.445}]
        rect metal2 [expr {$s * $from}] [expr {$jog_track - 0.1}] [expr {$s * $jog}] [expr {$jog_track + 0.1}]
        stack [expr {$s * $jog}] $jog_track 1 2 h
        rect metal1 [expr {$s * $jog}] [expr {$jog_track - 0.13}] [expr {$s * $to}] [expr {$jog_track + 0.13}]
    }

    # Take the latch node out and down to the first buffer's gate
    set tap [expr {$latch_p_bottom + 0.25}]
    stack [expr {$s * 6.2}] $latch_tap 1 4 h
    rect metal1 [expr {$s * 6.2}] [expr {$latch_tap - 0.13}] [expr {$s * 5.6}] [expr {$latch_tap + 0.13}]
    rect metal4 [expr {$s * 6.2 - 0.1}] [expr {$latch_tap - 0.1}] [expr {$s * 6.2 + 0.1}] $tap
    stack [expr {$s * 6.2}] $tap 3 4 h
    rect metal3 [expr {$s * 1.3}] [expr {$tap - 0.1}] [expr {$s * 6.2}] [expr {$tap + 0.1}]
    rect metal4 [expr {$s * 1.3 - 0.1}] [expr {$tap - 0.1}] [expr {$s * 1.3 + 0.1}] [expr {$latch_n_bottom + $latch_n_width / 2.0}]

    # Cross the NAND output to the other half's NAND
    set track [expr {$own eq "P" ? $cross_from_p : $cross_from_n}]
    stack [expr {$s * 2.945}] $track 2 3 h
    stack [expr {-$s * 2.0}] $track 1 3 h
    rect metal3 [expr {$s * 2.945}] [expr {$track - 0.1}] [expr {-$s * 2.0}] [expr {$track + 0.1}]

    # Place the latch PMOS and the two resets, gates up
    mos xmlp$l sg13_lv_pmos [expr {$s * 1.64}] [expr {$latch_p_bottom + 0.5}] 1 0.3 above
    mos xms${l} sg13_lv_pmos [expr {$s * 2.9}] [expr {$latch_p_bottom + 0.25}] 0.5 0.13 above
    mos xmss${l} sg13_lv_pmos [expr {$s * 3.95}] [expr {$latch_p_bottom + 0.25}] 0.5 0.13 above
    foreach x {1.98 3.155 4.205} {
        rect metal1 [expr {$s * $x - 0.13}] [expr {$vdd_low - 0.1}] [expr {$s * $x + 0.13}] [expr {$latch_p_bottom + 0.3}]
    }
    rect metal1 [expr {$s * 2.9}] [expr {$latch_p_bottom + 0.64}] [expr {$s * 3.95}] [expr {$latch_p_bottom + 0.8}]
    stack [expr {$s * 1.3}] $tap 1 4 h
    stack [expr {$s * 2.645}] $tap 1 2 h
    rect metal2 [expr {$s * 1.3}] [expr {$tap - 0.1}] [expr {$s * 2.645}] [expr {$tap + 0.1}]

    # Place the latch NMOS, its input device and the node reset, gates down
    # The input is folded in two fingers about its drain, so it keeps the
    # height of the row, and the reset moves out to make room.
    set latch_n_x [expr {1.3 + $latch_n_length / 2.0 + 0.19}]
    set latch_n_y [expr {$latch_n_bottom + $latch_n_width / 2.0}]
    set source_tap [expr {$latch_n_bottom + 0.375}]
    mos xmln$l sg13_lv_nmos [expr {$s * $latch_n_x}] $latch_n_y $latch_n_width $latch_n_length below
    mos xmli$l sg13_lv_nmos [expr {$s * 3.2}] [expr {$latch_n_bottom + 2.0}] 4 0.3 below nf 2 conn_gates 1
    mos xmr${l} sg13_lv_nmos [expr {$s * 4.68}] [expr {$latch_n_bottom + 0.25}] 0.5 0.13 below
    stack [expr {$s * 1.3}] $latch_n_y 1 4 h
    foreach {x bottom} [list 2.52 [expr {$latch_n_bottom + 3.9}] 3.88 [expr {$latch_n_bottom + 3.9}] 4.935 [expr {$latch_n_bottom + 0.4}]] {
        rect metal1 [expr {$s * $x - 0.13}] $bottom [expr {$s * $x + 0.13}] [expr {$vss_high + 0.1}]
    }

    # Join the latch source to its reset in the PMOS row on metal2
    foreach x {1.98 3.2} {
        stack [expr {$s * $x}] $source_tap 1 2 v
    }
    rect metal2 [expr {$s * 1.98}] [expr {$source_tap - 0.1}] [expr {$s * 3.795}] [expr {$source_tap + 0.1}]
    stack [expr {$s * 3.695}] [expr {$latch_p_bottom + 0.25}] 1 2 v
    rect metal2 [expr {$s * 3.695 - 0.1}] [expr {$latch_p_bottom + 0.25}] [expr {$s * 3.695 + 0.1}] $source_tap

    # Join the latch gates across the gap between the rows
    set nlatch_gate [expr {$latch_n_bottom - 0.14}]
    set platch_gate [expr {$latch_p_bottom + 1.14}]
    rect metal1 [expr {$s * 1.51}] $platch_gate [expr {$s * ($latch_n_x + 0.13)}] $nlatch_gate

    # Bring the reset clock and the latch clock to their gates
    rect metal1 [expr {$s * 4.68 - 0.13}] [expr {$clkb_track - 0.15}] [expr {$s * 4.68 + 0.13}] $nlatch_gate
    stack [expr {$s * 4.68}] $clkb_track 1 3 h
    rect metal1 [expr {$s * 2.9 - 0.13}] [expr {$latch_p_bottom + 0.64}] [expr {$s * 2.9 + 0.13}] [expr {$clki_track + 0.15}]
    stack [expr {$s * 2.9}] $clki_track 1 3 h

    # Route the integration node from the pair to its reset and latch input
    set descent [expr {$s * 4.425}]
    stack $descent $own_track 2 4 h
    stack $descent [expr {$latch_n_bottom + 0.25}] 1 4 h
    stack $descent $drain_jog 3 4 h
    rect metal4 [expr {$descent - 0.1}] [expr {$drain_jog - 0.1}] [expr {$descent + 0.1}] [expr {$own_track + 0.1}]
    rect metal3 $descent [expr {$drain_jog - 0.1}] [expr {$s * 3.0}] [expr {$drain_jog + 0.1}]
    stack [expr {$s * 3.0}] $drain_jog 1 3 h
    rect metal1 [expr {$s * 3.0 - 0.15}] [expr {$drain_jog - 0.15}] [expr {$s * 3.0 + 0.15}] $nlatch_gate

    # Wire the pair's drains, gates and sources over this half
    # Units at 0.51 and 3.57 um belong to this half's input, those at 1.53 and
    # 2.55 um to the other's. Each unit's drain is its inner strip.
    foreach {x mine} {0.51 1  1.53 0  2.55 0  3.57 1} {
        set xd [expr {$s * $x}]
        set track [expr {$mine ? $own_track : $other_track}]
        set gate [expr {$mine ? $gate_own : $gate_other}]
        stack $xd $track 1 2 h
        rect metal1 [expr {$xd - 0.385}] [expr {$gate_pad - 0.08}] [expr {$xd + 0.385}] [expr {$gate_pad + 0.08}]
        rect metal1 [expr {$xd - 0.13}] [expr {$gate_pad - 0.08}] [expr {$xd + 0.13}] [expr {$gate + 0.15}]
        stack $xd $gate 1 2 h
    }
    foreach x {1.02 2.04 3.06 4.08} {
        set xt [expr {$s * $x}]
        rect metal1 [expr {$xt - 0.13}] [expr {$tail_bus - 0.1}] [expr {$xt + 0.13}] [expr {$pair_y - $pair_half + 0.1}]
    }
    rect metal2 [expr {$s * 0.41}] [expr {$own_track - 0.1}] [expr {$s * 4.425}] [expr {$own_track + 0.1}]
    rect metal2 [expr {$s * 0.41}] [expr {$other_track - 0.1}] [expr {$s * 2.65}] [expr {$other_track + 0.1}]
    rect metal2 [expr {$s * 0.41}] [expr {$gate_own - 0.1}] [expr {$s * 3.57}] [expr {$gate_own + 0.1}]
    rect metal2 [expr {$s * 0.41}] [expr {$gate_other - 0.1}] [expr {$s * 2.65}] [expr {$gate_other + 0.1}]
    rect metal2 [expr {$s * 3.57 - 0.1}] [expr {$gate_own - 0.1}] [expr {$s * 3.57 + 0.1}] $::height

    # Join the two supply rails at the side
    # Metal2 over the lower rail screens the latch rows from the clock
    # inputs, whose via landings faced those of LP and LN across it.
    stack [expr {$s * 6.0}] $vdd_low 1 2 v
    stack [expr {$s * 6.0}] $vdd_high 1 2 v
    rect metal2 [expr {$s * 6.0 - 0.1}] $vdd_low [expr {$s * 6.0 + 0.1}] $vdd_high
    stack [expr {$s * 6.0}] $shield_low 2 3 h
    rect metal2 [expr {$s * 0.32}] [expr {$vdd_low - 0.1}] [expr {$s * 6.0}] [expr {$vdd_low + 0.1}]
    stack [expr {$s * 6.0}] $shield_high 2 3 h

    # Label the inner nets of this half
    netlabel D$own metal2 [expr {$s * 2.0}] [expr {$own_track - 0.1}] [expr {$s * 2.2}] [expr {$own_track + 0.1}]
    netlabel L$own metal4 [expr {$s * 1.3 - 0.1}] 8.6 [expr {$s * 1.3 + 0.1}] 8.8
    netlabel S$own metal2 [expr {$s * 2.5}] [expr {$source_tap - 0.1}] [expr {$s * 2.7}] [expr {$source_tap + 0.1}]
    netlabel L${own}I metal2 [expr {$s * 5.345 - 0.1}] 2.5 [expr {$s * 5.345 + 0.1}] 2.7
    netlabel L${own}B metal2 [expr {$s * 4.145 - 0.1}] 2.5 [expr {$s * 4.145 + 0.1}] 2.7
    netlabel X$other metal1 [expr {$s * 2.6}] 0.75 [expr {$s * 2.8}] 0.95
}

half -1 P N
half 1 N P

puts "sar_comparator: drawing the centre"

# Place the input pair as one row of 16 fingers
# Every two fingers share an inner drain strip, and the units run
# P N N P | N P P N, so both inputs have one unit at a row end, one beside
# the centre and a common centroid. Sources (TAIL) are the shared strips
# between units and both row ends.
mos xpair sg13_lv_pmos 0 $pair_y $pair_width 0.13 above nf 16 conn_gates 0
rect metal1 -0.13 [expr {$tail_bus - 0.1}] 0.13 [expr {$pair_y - $pair_half + 0.1}]
rect metal1 -4.21 [expr {$tail_bus - 0.1}] 4.21 [expr {$tail_bus + 0.1}]

# Place the tail source below the pair, ten fingers with their gates down
# TAIL is the odd strips, which rise to the bus, and HEAD the even ones,
# which drop on metal2 across the VBP bar.
mos xmt sg13_lv_pmos 0 [expr {$source_bottom + 1.5}] 3 0.5 below nf 10 conn_gates 1
foreach x {-3.52 -1.76 0 1.76 3.52} {
    rect metal1 [expr {$x - 0.13}] [expr {$source_bottom + 2.9}] [expr {$x + 0.13}] [expr {$tail_bus + 0.1}]
}
foreach x {-4.4 -2.64 -0.88 0.88 2.64 4.4} {
    stack $x [expr {$source_bottom + 0.25}] 1 2 v
    stack $x $head_bus 1 2 v
    rect metal2 [expr {$x - 0.1}] $head_bus [expr {$x + 0.1}] [expr {$source_bottom + 0.25}]
}
rect metal1 -4.6 [expr {$head_bus - 0.15}] 4.6 [expr {$head_bus + 0.15}]
rect metal1 -5.22 [expr {$source_gate - 0.08}] 5.22 [expr {$source_gate + 0.08}]

# Place the tail switch under HEAD, eight fingers with their gates down
# HEAD is the even strips, which rise to the bus, and VDD the odd ones, which
# drop on metal2 across the CLKB bar. The via landing on the bar is flush with
# its top, clear of the centre strip, and the rail sits low enough to clear it.
mos xmts sg13_lv_pmos 0 [expr {$switch_bottom + 0.5}] 1 0.13 below nf 8 conn_gates 1
foreach x {-2.04 -1.02 0 1.02 2.04} {
    rect metal1 [expr {$x - 0.13}] [expr {$switch_bottom + 0.9}] [expr {$x + 0.13}] $head_bus
}
foreach x {-1.53 -0.51 0.51 1.53} {
    stack $x $vdd_high 1 2 v
    stack $x [expr {$switch_bottom + 0.25}] 1 2 v
    rect metal2 [expr {$x - 0.1}] $vdd_high [expr {$x + 0.1}] [expr {$switch_bottom + 0.25}]
}
stack 0 [expr {$switch_gate - 0.07}] 1 4 v

# Place the keeper beside the switch, gate up
# Its HEAD strip lines up with the source's outer HEAD strip and shares its
# metal2, and the same strip on the N side gets a matching stub, so that DP
# and DN pass over the same metal.
mos xmk sg13_lv_pmos -5.09 [expr {$switch_bottom + 0.25}] 0.5 1 above
rect metal1 -5.91 $vdd_high -5.65 [expr {$switch_bottom + 0.2}]
stack -4.4 [expr {$switch_bottom + 0.25}] 1 2 v
rect metal2 -4.5 [expr {$switch_bottom + 0.25}] -4.3 $head_bus
rect metal2 4.3 [expr {$switch_bottom + 0.1}] 4.5 $head_bus
rect metal1 -5.22 [expr {$switch_bottom + 0.64}] -4.96 [expr {$source_gate + 0.91}]
stack -5.09 [expr {$source_gate + 0.76}] 1 2 v

# Cross DP and DN over the centre source strip
# DP steps across on metal3 and DN on metal2, along the same path.
rect metal3 -0.61 [expr {$pair_y - 0.1}] 0.61 [expr {$pair_y + 0.1}]
rect metal3 -0.61 [expr {$pair_y - 0.1}] -0.41 $own_track
rect metal3 0.41 $other_track 0.61 [expr {$pair_y + 0.1}]
stack -0.51 $own_track 2 3 h
stack 0.51 $other_track 2 3 h
rect metal2 -0.61 $other_track -0.41 [expr {$pair_y + 0.1}]
rect metal2 -0.61 [expr {$pair_y - 0.1}] 0.61 [expr {$pair_y + 0.1}]
rect metal2 0.41 [expr {$pair_y - 0.1}] 0.61 $own_track

# Cross INP and INN above the centre in the same way
set gate_mid [expr {($gate_own + $gate_other) / 2.0}]
rect metal3 -0.61 [expr {$gate_mid - 0.1}] 0.61 [expr {$gate_mid + 0.1}]
rect metal3 -0.61 $gate_own -0.41 [expr {$gate_mid + 0.1}]
rect metal3 0.41 [expr {$gate_mid - 0.1}] 0.61 $gate_other
stack -0.51 $gate_own 2 3 h
stack 0.51 $gate_other 2 3 h
rect metal2 -0.61 [expr {$gate_mid - 0.1}] -0.41 $gate_other
rect metal2 -0.61 [expr {$gate_mid - 0.1}] 0.61 [expr {$gate_mid + 0.1}]
rect metal2 0.41 $gate_own 0.61 [expr {$gate_mid + 0.1}]

# Cross the latch nodes to the other half's gates
# LP reaches the N half's latch gates on the upper track and LN the P half's
# on the lower one.
stack -1.3 $cross_high 3 4 h
stack 1.64 $cross_high 1 3 h
rect metal3 -1.3 [expr {$cross_high - 0.1}] 1.64 [expr {$cross_high + 0.1}]
stack 1.3 $cross_low 3 4 h
stack -1.64 $cross_low 1 3 h
rect metal3 1.3 [expr {$cross_low - 0.1}] -1.64 [expr {$cross_low + 0.1}]

# Route the clocks
# Keep every clock wire on the axis or mirrored about it. A clock wire
# beside one latch node alone moved LP and LN apart by 70 mV at the start of
# every evaluation, so the CLKC and CLKB tracks to the inverter gates run to
# both sides although each gate lies on one side.
rect metal3 -0.1 0 0.1 [expr {$clock_low + 0.1}]
rect metal3 -1.3 [expr {$clock_low - 0.1}] 1.3 [expr {$clock_low + 0.1}]
stack -1.3 $clock_low 1 3 h
rect metal1 -1.3 [expr {$clock_low - 0.13}] -0.75 [expr {$clock_low + 0.13}]
stack 1.3 $clock_in 1 3 h
rect metal1 1.3 [expr {$clock_in - 0.13}] 0.75 [expr {$clock_in + 0.13}]
stack -0.495 $clock_in 2 3 h
rect metal3 -1.3 [expr {$clock_in - 0.1}] 1.3 [expr {$clock_in + 0.1}]
stack 0 $clock_in 3 4 h
rect metal4 -0.1 $clock_in 0.1 $switch_gate
stack 0 $clkb_track 3 4 h
rect metal2 0 [expr {$nrow_bottom + 0.15}] 0.495 [expr {$nrow_bottom + 0.35}]
rect metal2 -0.1 [expr {$nrow_bottom + 0.15}] 0.1 $clki_track
stack 0 $clki_track 2 3 h
rect metal3 -4.68 [expr {$clkb_track - 0.1}] 4.68 [expr {$clkb_track + 0.1}]
rect metal3 -2.9 [expr {$clki_track - 0.1}] 2.9 [expr {$clki_track + 0.1}]
rect metal3 -6.0 [expr {$shield_low - 0.1}] 6.0 [expr {$shield_low + 0.1}]
rect metal3 -6.0 [expr {$shield_high - 0.1}] 6.0 [expr {$shield_high + 0.1}]

# Draw the n-wells and their ties
rect nwell -6.35 [expr {$prow_bottom - 0.35}] 6.35 [expr {$latch_p_bottom + 1.35}]
rect nwell -6.35 [expr {$vss_high + 0.65}] 6.35 [expr {$pair_y + $pair_half + 0.35}]
tierow nsd nsc -6.1 6.1 [expr {$vdd_low - 0.2}] [expr {$vdd_low + 0.2}]
tierow nsd nsc -6.0 6.0 [expr {$vdd_high - 0.2}] [expr {$vdd_high + 0.2}]
rect metal1 -6.1 [expr {$vdd_high - 0.15}] 6.1 [expr {$vdd_high + 0.15}]

# Draw the substrate ring, the column between bias and core, and the tie row above the latch
# Its active stays 0.03 um inside the edge, so that the implant ends on it.
set left [expr {-$axis}]
set right $core_half
rect psd [expr {$left + 0.03}] 0.03 [expr {$right - 0.03}] 0.36
rect psd [expr {$left + 0.03}] [expr {$height - 0.36}] [expr {$right - 0.03}] [expr {$height - 0.03}]
rect psd [expr {$left + 0.03}] 0.03 [expr {$left + 0.36}] [expr {$height - 0.03}]
rect psd [expr {$right - 0.36}] 0.03 [expr {$right - 0.03}] [expr {$height - 0.03}]
rect psc [expr {$left + 0.115}] 0.115 [expr {$right - 0.115}] 0.275
rect psc [expr {$left + 0.115}] [expr {$height - 0.275}] [expr {$right - 0.115}] [expr {$height - 0.115}]
rect psc [expr {$left + 0.115}] 0.115 [expr {$left + 0.275}] [expr {$height - 0.115}]
rect psc [expr {$right - 0.275}] 0.115 [expr {$right - 0.115}] [expr {$height - 0.115}]
rect metal1 $left 0 $right 0.36
rect metal1 $left [expr {$height - 0.36}] $right $height
rect metal1 $left 0 [expr {$left + 0.36}] $height
rect metal1 [expr {$right - 0.36}] 0 $right $height
set column [expr {-$core_half}]
rect psd [expr {$column + 0.03}] 0.03 [expr {$column + 0.36}] [expr {$height - 0.03}]
rect psc [expr {$column + 0.115}] 0.115 [expr {$column + 0.275}] [expr {$height - 0.115}]
rect metal1 $column 0 [expr {$column + 0.36}] $height
tierow psd psc [expr {$column + 0.03}] [expr {$core_half - 0.03}] [expr {$vss_high - 0.2}] [expr {$vss_high + 0.2}]

puts "sar_comparator: drawing the tail bias"

# Bias block heights
# The reservoir and the diode share one n-well over a VDD tie row, and the
# eight rppd strips run above them in series, VBP at the lower right end and
# VSS at the upper right end.
set bias_rail 1.2
set reservoir_bottom 1.8
set reservoir_width 18.46
set reservoir_top [expr {$reservoir_bottom + $reservoir_width}]
set reservoir_gate [expr {$reservoir_top + 0.22}]
set resistor_x [expr {$left + 0.8 + 17.11}]
set resistor_end [expr {$resistor_x + 16.78}]
set resistor_pitch 0.7
set resistor_ys {}
for {set index 0} {$index < 8} {incr index} {
    lappend resistor_ys [expr {21.35 + $index * $resistor_pitch}]
}
set vbp_exit [expr {$source_gate + 0.76}]

# Place the VBP reservoir, 13 fingers of 18.46 um by 2 um, gates up
# The schematic's six 40 um devices of eight fingers each add up to the same
# 240 um of width, which LVS merges.
mos xmc sg13_lv_pmos -26.18 [expr {$reservoir_bottom + $reservoir_width / 2.0}] $reservoir_width 2 above nf 13 conn_gates 1
for {set index 0} {$index <= 13} {incr index} {
    set x [expr {-41.65 + 2.38 * $index}]
    rect metal1 [expr {$x - 0.13}] $bias_rail [expr {$x + 0.13}] [expr {$reservoir_bottom + 0.2}]
}

# Place the bias diode at the reservoir's right end
mos xmb sg13_lv_pmos -8.5 [expr {$reservoir_top - 1.5}] 3 0.5 above
rect metal1 -9.07 $bias_rail -8.81 [expr {$reservoir_top - 2.8}]
rect metal1 -10.84 [expr {$reservoir_gate - 0.08}] -7.98 [expr {$reservoir_gate + 0.08}]
rect metal1 -8.24 [expr {$reservoir_top - 0.1}] -7.98 [expr {[lindex $resistor_ys 0] + 0.23}]

# Draw the n-well and its tie row
rect nwell [expr {-41.8 - 0.31}] [expr {$bias_rail - 0.5}] -7.6 [expr {$reservoir_top + 0.31}]
tierow nsd nsc -41.8 -8.0 [expr {$bias_rail - 0.2}] [expr {$bias_rail + 0.2}]

# Place the rppd strips and join them in series
resistors xrb $resistor_x $resistor_ys
foreach {first second} {0 1  2 3  4 5  6 7} {
    set x [expr {2 * $resistor_x - $resistor_end}]
    rect metal1 [expr {$x - 0.13}] [expr {[lindex $resistor_ys $first] - 0.23}] [expr {$x + 0.13}] [expr {[lindex $resistor_ys $second] + 0.23}]
}
foreach {first second} {1 2  3 4  5 6} {
    rect metal1 [expr {$resistor_end - 0.13}] [expr {[lindex $resistor_ys $first] - 0.23}] [expr {$resistor_end + 0.13}] [expr {[lindex $resistor_ys $second] + 0.23}]
}
set y [lindex $resistor_ys 7]
rect metal1 [expr {$resistor_end - 0.13}] [expr {$y - 0.13}] $column [expr {$y + 0.13}]

# Mark the strips for EXTBlock
# Magic writes no EXTBlock (111/0) over rppd, which the kit's deck needs to
# recognise the resistor, so the layer comes in as a mask hint of the cell.
set hint [list [expr {$axis + $resistor_x - 17.11}] [expr {[lindex $resistor_ys 0] - 0.43}] \
    [expr {$axis + $resistor_x + 17.11}] [expr {[lindex $resistor_ys end] + 0.43}]]
property MASKHINTS_EXTBLOCK [join [lmap value $hint {format %.3f $value}]]

# Take VBP to the core and bring VDD back
stack $resistor_end $vbp_exit 1 2 v
rect metal2 $resistor_end [expr {$vbp_exit - 0.1}] -5.09 [expr {$vbp_exit + 0.1}]
stack -8.3 $bias_rail 1 2 h
rect metal2 -8.3 [expr {$bias_rail - 0.1}] -7.4 [expr {$bias_rail + 0.1}]
rect metal2 -7.6 [expr {$bias_rail - 0.1}] -7.4 [expr {$vdd_high + 0.1}]
rect metal2 -7.6 [expr {$vdd_high - 0.1}] -6.0 [expr {$vdd_high + 0.1}]

# Label the ports
# INP and INN leave at the top edge, since the bias block fills the left side.
pin INP metal2 -3.67 [expr {$height - 0.36}] -3.47 $height 1
pin INN metal2 3.47 [expr {$height - 0.36}] 3.67 $height 2
pin CLKC metal3 -0.1 0 0.1 0.36 3
pin OUTP metal2 2.845 0 3.045 0.36 4
pin OUTN metal2 -3.045 0 -2.845 0.36 5
pin VDD metal1 -0.5 [expr {$vdd_low - 0.15}] 0.5 [expr {$vdd_low + 0.15}] 6
pin VSS metal1 -0.5 0 0.5 0.36 7

# Label the shared inner nets
netlabel TAIL metal1 -2.0 [expr {$tail_bus - 0.1}] -1.8 [expr {$tail_bus + 0.1}]
netlabel CLKB metal4 -0.1 13.0 0.1 13.2
netlabel CLKI metal2 -0.1 7.6 0.1 7.8
netlabel HEAD metal1 2.8 [expr {$head_bus - 0.1}] 3.0 [expr {$head_bus + 0.1}]
netlabel VBP metal1 4.7 [expr {$source_gate - 0.08}] 4.9 [expr {$source_gate + 0.08}]

# Write the cell
select top cell
puts "sar_comparator: [box width] x [box height] um"
drc catchup
drc count total
cellname delete (UNNAMED)
writeall force
gds write ../sar_comparator.gds
puts "sar_comparator: wrote build/layout/sar_comparator.gds"
quit -noprompt
