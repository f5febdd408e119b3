# sar_bootstrap_switch layout

# Start a clean cell in a folder of its own
# The GDS goes to build/layout and the Magic views of the cell and its
# generated devices to build/layout/sar_bootstrap_switch.
file mkdir build/layout/sar_bootstrap_switch
cd build/layout/sar_bootstrap_switch
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
load sar_bootstrap_switch
snap internal
units microns

# Set the box in um, rounded to the grid
proc setbox {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a square of side `size` centred on a point
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place one single-cut via
# Whatever it joins must reach 0.05 um past it along one axis (V1.c1 and the like).
proc via {cut x y} {
    square $cut $x $y 0.2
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

# Place a single-finger MOS by its channel centre, with the gate contact on one side
# With one gate contact the kit centres the cell, not the channel, so the
# channel sits 0.095 um off the origin, away from the contact.
proc mos {name device x y w gate args} {
    if {$gate eq "below"} {
        place $name $device $x [expr {$y - 0.095}] w $w l 0.13 nf 1 topc 0 botc 1 {*}$args
    } else {
        place $name $device $x [expr {$y + 0.095}] w $w l 0.13 nf 1 topc 1 botc 0 {*}$args
    }
}

# Draw a well or substrate tie with its contact strip and metal1
proc tie {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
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

set width 26.46
set height 17.0
puts "sar_bootstrap_switch: placing devices"

# Place the upper row, diffusion bottoms at 10.0 um
# The 0.5 um devices get no via on their source and drain, because the kit's
# vias there come closer than 0.21 um to the gate contact. They are joined on metal1.
set rowa 10.0
mos xmreset sg13_lv_nmos 17.0 [expr {$rowa + 0.5}] 1 below
mos xmpon sg13_lv_nmos 18.2 [expr {$rowa + 0.25}] 0.5 below viasrc 0 viadrn 0
mos xmphold sg13_lv_nmos 19.4 [expr {$rowa + 0.25}] 0.5 below viasrc 0 viadrn 0
mos xminput sg13_lv_nmos 20.6 [expr {$rowa + 0.5}] 1 below
mos xminstart sg13_lv_nmos 21.8 [expr {$rowa + 0.5}] 1 below
mos xmcharge sg13_lv_pmos 23.28 [expr {$rowa + 0.5}] 1 below
mos xmtop sg13_lv_pmos 25.09 [expr {$rowa + 1.0}] 2 above

# Place the lower row, diffusion tops at 7.0 um
set rowb 7.0
mos xmpoff sg13_lv_pmos 17.315 [expr {$rowb - 0.25}] 0.5 below viasrc 0 viadrn 0
mos xminvp sg13_lv_pmos 19.125 [expr {$rowb - 0.5}] 1 below
mos xminvn sg13_lv_nmos 20.6 [expr {$rowb - 0.25}] 0.5 below viasrc 0 viadrn 0
mos xmdown sg13_lv_nmos 22.1 [expr {$rowb - 1.0}] 2 above
mos xmcascode sg13_lv_nmos 23.4 [expr {$rowb - 1.0}] 2 below
# Place the sampling device by the VOUT pin
# It has no Metal2 over its source and drain strips, which would double the
# VIN to VOUT coupling along them to about 1.4 fF.
mos xmsample sg13_lv_nmos 24.8 [expr {$rowb - 2.5}] 5 above viasrc 0 viadrn 0

# Place the boost capacitor
# Its top plate (PLUS, TopMetal1) is BOOST and its Metal5 plate is BOTTOM.
place xcboost cap_cmim 8.5 8.5 w 14 l 14

# Draw the boost well, its tie between MCHARGE and MTOP
rect nwell 22.565 9.69 25.805 12.31
tie nsd nsc 24.185 $rowa [expr {$rowa + 1.0}]
rect metal1 23.41 10.4 24.96 10.6

# Draw the VDD well, its tie between MPOFF and MINVP
rect nwell 16.6 5.69 19.84 7.31
tie nsd nsc 18.22 [expr {$rowb - 1.0}] $rowb
rect metal1 17.44 6.65 19.0 6.85

# Draw the substrate ring
# Its active stays 0.03 um inside the edge, so that the implant ends on it.
rect psd 0.03 0.03 [expr {$width - 0.03}] 0.36
rect psd 0.03 [expr {$height - 0.36}] [expr {$width - 0.03}] [expr {$height - 0.03}]
rect psd 0.03 0.03 0.36 [expr {$height - 0.03}]
rect psd [expr {$width - 0.36}] 0.03 [expr {$width - 0.03}] [expr {$height - 0.03}]
rect psc 0.115 0.115 [expr {$width - 0.115}] 0.275
rect psc 0.115 [expr {$height - 0.275}] [expr {$width - 0.115}] [expr {$height - 0.115}]
rect psc 0.115 0.115 0.275 [expr {$height - 0.115}]
rect psc [expr {$width - 0.275}] 0.115 [expr {$width - 0.115}] [expr {$height - 0.115}]
rect metal1 0 0 $width 0.36
rect metal1 0 [expr {$height - 0.36}] $width $height
rect metal1 0 0 0.36 $height
rect metal1 [expr {$width - 0.36}] 0 $width $height

puts "sar_bootstrap_switch: wiring"

# Join neighbouring strips of one net on metal1
rect metal1 17.2 10.1 18.0 10.4
rect metal1 18.4 10.1 19.2 10.4
rect metal1 19.6 10.1 20.4 10.4
rect metal1 20.8 10.4 21.6 10.6
rect metal1 19.25 6.65 20.4 6.85
rect metal1 20.8 6.65 21.9 6.85
rect metal1 22.3 6.0 23.2 6.2

# Tie VSS to the ring
rect metal2 16.645 10.8 16.845 16.97
via via1 16.745 16.82
rect metal2 21.745 0.03 21.945 5.5
via via1 21.845 0.18

# Route TRACKB, TRACK and GATE between the rows
rect metal2 16.9 7.75 17.1 9.8
rect metal2 19.28 6.8 19.48 8.05
rect metal2 22.0 7.2 22.2 8.05
rect metal3 16.85 7.8 22.35 8.0
via via2 17.0 7.9
via via2 19.38 7.9
via via2 22.1 7.9
rect metal2 18.1 8.35 18.3 9.8
rect metal2 21.7 8.35 21.9 9.8
rect metal3 18.05 8.4 21.95 8.6
via via2 18.2 8.5
via via2 21.8 8.5
rect metal2 19.3 9.0 19.5 9.8
rect metal2 20.5 9.0 20.7 9.8
rect metal2 23.18 9.0 23.38 9.8
rect metal2 23.18 9.0 23.755 9.3
rect metal2 25.245 9.0 25.445 10.2
rect metal2 23.555 6.8 23.755 9.3
rect metal2 24.7 7.2 24.9 9.3
rect metal3 19.25 9.05 25.495 9.25
via via2 19.4 9.15
via via2 20.6 9.15
via via2 23.28 9.15
via via2 25.345 9.15
via via2 24.8 9.15

# Route TRACK below the lower row and down to its pin
rect metal2 17.215 0 17.415 6.2
rect metal2 19.025 4.85 19.225 5.8
rect metal2 20.5 4.85 20.7 6.2
rect metal3 17.165 4.9 20.75 5.1
via via2 17.315 5.0
via via2 19.125 5.0
via via2 20.6 5.0
rect metal4 19.9 4.85 20.1 8.65
via via3 20.0 5.0
via via3 20.0 8.5

# Route VDD from the lower row to MCASCODE, MCHARGE and its pin
via via2 18.87 6.5
square metal3 18.87 6.5 0.4
via via3 18.87 6.5
rect metal4 18.77 4.15 18.97 14.5
rect metal3 18.72 4.2 23.55 4.4
via via3 18.87 4.3
rect metal2 23.3 4.15 23.5 4.8
via via2 23.4 4.3
rect metal2 19.5 0 19.7 4.45
via via2 19.6 4.3
rect metal2 22.925 10.8 23.125 14.5
rect metal3 18.72 14.25 23.175 14.45
via via3 18.87 14.35
via via2 23.025 14.35

# Route PGATE from MPOFF up to MPON, MPHOLD and MTOP
rect metal1 16.5 6.6 17.0 6.9
via via1 16.65 6.75
square metal2 16.65 6.75 0.4
via via2 16.65 6.75
square metal3 16.65 6.75 0.4
via via3 16.65 6.75
rect metal4 16.55 6.6 16.75 13.4
via via1 18.8 10.25
rect metal2 18.7 10.1 18.9 13.4
rect metal2 24.99 12.2 25.19 13.4
rect metal3 16.5 13.15 25.24 13.35
via via3 16.65 13.25
via via2 18.8 13.25
via via2 25.09 13.25

# Route BOTTOM from the capacitor plate to the five switches
# Via4 keeps 0.81 um from the MIM (MIM.i), so the plate reaches out on Metal5.
rect metal5 16.0 12.35 18.1 13.05
via via4 17.7 12.7
square metal4 17.7 12.7 0.4
via via3 17.7 12.7
rect metal3 17.105 12.6 22.205 12.8
rect metal2 17.155 10.8 17.355 12.85
rect metal2 20.245 10.8 20.445 12.85
rect metal2 21.955 10.8 22.155 12.85
via via2 17.255 12.7
via via2 20.345 12.7
via via2 22.055 12.7

# Route VIN from MINPUT and MINSTART down to the sampling device and its pin
rect metal2 20.755 10.8 20.955 13.95
rect metal3 20.705 13.7 24.695 13.9
via via2 20.855 13.8
via via3 24.545 13.8
rect metal4 24.445 6.35 24.645 13.95
via via1 24.545 6.5
square metal2 24.545 6.5 0.4
via via2 24.545 6.5
square metal3 24.545 6.5 0.4
via via3 24.545 6.5
rect metal1 24.415 1.5 24.675 2.2
via via1 24.545 1.7
rect metal2 24.445 0 24.645 1.85

# Route VOUT from the sampling device to the right edge
via via1 25.055 4.5
square metal2 25.055 4.5 0.4
via via2 25.055 4.5
rect metal3 24.905 4.4 $width 4.6

# Route BOOST from the capacitor top plate down to MCHARGE
rect metal2 23.435 10.8 23.635 15.05
via via2 23.535 14.9
square metal3 23.535 14.9 0.4
via via3 23.535 14.9
square metal4 23.535 14.9 0.4
via via4 23.535 14.9
square metal5 23.535 14.9 0.8
square via5 23.535 14.9 0.62
rect metal6 15.3 13.6 24.2 15.3
rect metal6 22.5 13.6 24.2 15.75

# Label the ports
pin VIN metal2 24.445 0 24.645 0.36 1
pin VOUT metal3 [expr {$width - 0.36}] 4.4 $width 4.6 2
pin TRACK metal2 17.215 0 17.415 0.36 3
pin VDD metal2 19.5 0 19.7 0.36 4
pin VSS metal1 2.0 0 3.0 0.36 5

# Label the inner nets
netlabel GATE metal3 19.25 9.05 19.45 9.25
netlabel BOOST metal6 20.0 13.6 21.0 15.3
netlabel BOTTOM metal3 20.0 12.6 20.2 12.8
netlabel PGATE metal3 20.0 13.15 20.2 13.35
netlabel TRACKB metal3 18.0 7.8 18.2 8.0
netlabel DISCHARGE metal1 22.6 6.0 22.8 6.2

# Write the cell
select top cell
puts "sar_bootstrap_switch: [box width] x [box height] um"
drc catchup
drc count total
cellname delete (UNNAMED)
writeall force
gds write ../sar_bootstrap_switch.gds
puts "sar_bootstrap_switch: wrote build/layout/sar_bootstrap_switch.gds"
quit -noprompt
