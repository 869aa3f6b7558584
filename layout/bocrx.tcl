# bocrx macro: the six drawn blocks in one column, joined by straight straps

# Floorplan, bottom to top, 221 um wide: the isolation at the bottom right, turned so that its pin
# faces the right edge and its enables the bottom edge, and the oscillator at the bottom left, 5 um
# below CI/CF, with its pins straight down to the bottom edge; CI/CF with its inn bus up; the bias
# block beside the OTA; the comparator; the precharge on top.
# vss runs as a ring, metal5 up the sides and metal4 across the ends, 3 um for 2 mA; vdd runs inside
# it the same way but stops below the precharge's plates, open at the top.
# Straps between blocks: metal4 where the blocks below leave it free, metal5 over CI/CF and across
# other metal4 straps. inn rises on metal5 with a vss shield beside it; vp rises on metal4 into the
# precharge's plate. Pins leave on metal4 at the right edge and on metal2 at the bottom edge.

# Remove the last build first, so a failed run leaves no GDS behind
file delete -force build/gds/bocrx.gds

drc off
foreach cell {isolation cicf ota bias comparator precharge osc} {
    gds read build/gds/$cell.gds
}

# Read the precharge's ports on its bottom edge, whose stubs the straps meet, in its own um
proc port_x {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    set b [box values]
    return [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
}
foreach name {vdd ibias bias_en hold vss} {
    set pre_port($name) [port_x precharge $name]
}
load bocrx -force
units internal
snap internal

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Place a block with its own origin at x, y, turned by angle; return its outline in um
proc place {cell x y {angle 0}} {
    box 0 0 0 0
    if {$angle} {
        getcell $cell $angle child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    set outline {}
    foreach v [box values] { lappend outline [expr {$v / 200.0}] }
    return $outline
}

# Keep the top's own via3, with a wider metal3 pad and a 0.5 um metal4 pad
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stacked via2 and via3 from metal4 down to a metal2 stub
proc down42 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A row of stacked via1, via2 and via3 along a 0.5 um metal1 ring edge at y, from x1 to x2
proc ring_tap {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.13}] [expr {$x2 - 0.3}] [expr {$y + 0.13}]
    rect via2 [expr {$x1 + 0.3}] [expr {$y - 0.14}] [expr {$x2 - 0.3}] [expr {$y + 0.14}]
    rect via3 [expr {$x1 + 0.3}] [expr {$y - 0.16}] [expr {$x2 - 0.3}] [expr {$y + 0.16}]
    rect m2 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
    rect m3 [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
}

# Label a pin or a named net on a box
proc tag {name layer x1 y1 x2 y2 {port 0}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} { port make $port }
}

# ---- Blocks ----
# Block origins; the precharge sits above the comparator with a 5.4 um channel for its straps,
# and the outline grows with it
set W 221.0
set y_iso 39.0
set y_cicf 44.0
set x_ota 96.0
set y_ota 247.0
set x_bias 6.0
set y_bias 233.0
set y_cmp 259.8
set x_pre 0.77
set y_pre 305.2
set x_osc 20.0
set y_osc 12.5

place isolation [expr {$W - 0.5}] $y_iso 180
place cicf 0 $y_cicf
place ota $x_ota $y_ota
place bias $x_bias $y_bias
place comparator 0 $y_cmp
set pre [place precharge $x_pre $y_pre]
place osc $x_osc $y_osc
set H [expr {ceil([lindex $pre 3] + 0.3 + 8.5)}]

# Precharge ports on its bottom edge: metal2 stubs, and vss on metal3
foreach name {vdd ibias bias_en hold vss} {
    set pre_$name [expr {$x_pre + $pre_port($name)}]
}

# ---- Supply ring ----
# Sides on metal5, ends on metal4; vss outside, vdd inside
# vss closes round the whole macro. vdd's sides stop below the precharge's decoupling plates, whose
# metal4 is vp: a vdd rail over them gave 154 fF from vdd to vp, and out rejected vdd by only 27 dB.
# The precharge takes its vdd from below, so vdd's ring is open at the top.
rect m5 0.0 0.0 3.5 $H
rect m5 [expr {$W - 3.5}] 0.0 $W $H
rect m4 0.0 0.0 $W 3.5
rect m4 0.0 [expr {$H - 3.5}] $W $H
set y_vdd_top [expr {$y_pre + 1.0}]
rect m5 5.5 5.5 8.5 $y_vdd_top
rect m5 [expr {$W - 8.5}] 5.5 [expr {$W - 5.5}] $y_vdd_top
rect m4 5.5 5.5 [expr {$W - 5.5}] 8.5
foreach {x y} [list 2.0 2.0 [expr {$W - 2.0}] 2.0 2.0 [expr {$H - 2.0}] [expr {$W - 2.0}] [expr {$H - 2.0}] \
        7.0 7.0 [expr {$W - 7.0}] 7.0] {
    via4 $x $y
}

# Bring vdd to the bottom edge on metal5 over the vss end
rect m5 100.0 0.0 110.0 8.5
foreach x {101.5 105.0 108.5} {
    via4 $x 7.0
}

# Tie CI/CF's vss dummies on the left column to the ring's vss side
for {set row 1} {$row <= 7} {incr row} {
    via4 2.6 [expr {$y_cicf + $row * 16.0 + 7.2}]
}

# Isolation supplies: vdd straight down to the ring, vss up to metal5 over the vdd end
via3 166.0 15.4
rect m4 165.5 5.5 166.5 15.65
via3 170.0 16.2
via4 170.0 17.4
rect m4 169.75 16.0 170.25 17.4
rect m5 169.2 2.0 170.8 17.4
via4 170.0 2.0

# Bias supplies: metal4 straps from the tracks to the ring's sides
via3 [expr {$x_bias + 4.0}] [expr {$y_bias + 1.4}]
rect m4 2.0 [expr {$y_bias + 1.15}] [expr {$x_bias + 4.25}] [expr {$y_bias + 1.65}]
via4 2.0 [expr {$y_bias + 0.6}]
via3 [expr {$x_bias + 6.0}] [expr {$y_bias + 2.1}]
rect m4 7.0 [expr {$y_bias + 1.95}] [expr {$x_bias + 6.25}] [expr {$y_bias + 3.0}]
via4 7.0 [expr {$y_bias + 3.0}]

# Comparator supplies: metal4 straps from its tracks to the ring's left side
via3 41.5 [expr {$y_cmp + 1.4}]
rect m4 0.5 [expr {$y_cmp - 0.6}] 41.75 [expr {$y_cmp + 1.5}]
via4 2.0 [expr {$y_cmp + 0.4}]
via3 38.0 [expr {$y_cmp + 2.1}]
rect m4 5.5 [expr {$y_cmp + 1.93}] 38.25 [expr {$y_cmp + 3.5}]
via4 7.0 [expr {$y_cmp + 2.7}]

# OTA supplies: via rows on its metal1 rings' outer edges, metal4 straps to the ring's right side
# vss: the bottom edge of the NMOS ring, under the OTA, out to the outer side
ring_tap 100.0 165.0 188.04
rect m4 99.5 187.7 [expr {$W - 1.0}] 190.7
via4 [expr {$W - 1.75}] 189.2
# vdd: the top edge of the PMOS ring, over the gap to the comparator, to the inner side
ring_tap 100.0 165.0 247.0
rect m4 99.5 246.7 165.5 251.3
rect m4 99.5 248.3 [expr {$W - 5.5}] 251.3
via4 [expr {$W - 7.0}] 249.8

# Precharge supplies, in the channel under it: vss on metal3 from its stub to the outer side,
# vdd on metal4 from the inner side down to its metal2 stub
set y_vss [expr {$y_pre - 3.1}]
rect m3 [expr {$pre_vss - 1.5}] [expr {$y_vss - 0.5}] [expr {$pre_vss + 1.5}] [expr {$y_pre + 0.5}]
rect m3 [expr {$pre_vss - 1.5}] [expr {$y_vss - 0.5}] [expr {$W - 3.0}] [expr {$y_vss + 0.5}]
via3 [expr {$W - 3.7}] $y_vss
rect m4 [expr {$W - 3.95}] [expr {$y_vss - 0.8}] [expr {$W - 0.95}] [expr {$y_vss + 0.8}]
via4 [expr {$W - 1.75}] $y_vss
set y_vdd [expr {$y_pre - 1.2}]
rect m4 [expr {$pre_vdd - 0.8}] [expr {$y_vdd - 0.8}] [expr {$W - 5.5}] [expr {$y_vdd + 0.8}]
via4 [expr {$W - 7.0}] $y_vdd
down42 $pre_vdd $y_vdd
rect m2 [expr {$pre_vdd - 0.5}] $y_vdd [expr {$pre_vdd + 0.5}] [expr {$y_pre + 0.5}]

# Oscillator supplies, from its metal1 rails right of its capacitors, where it has no metal2
# vdd: the top rail up to a metal4 strap along the cell's top edge, to the ring's inner side
set x_osc_tap [expr {$x_osc + 36.0}]
set y_osc_vdd [expr {$y_osc + 21.6}]
rect m1 [expr {$x_osc_tap - 0.3}] [expr {$y_osc_vdd - 0.4}] [expr {$x_osc_tap + 0.3}] [expr {$y_osc_vdd + 0.4}]
via1 $x_osc_tap $y_osc_vdd
down42 $x_osc_tap $y_osc_vdd
rect m4 5.5 [expr {$y_osc_vdd - 0.4}] [expr {$x_osc_tap + 0.25}] [expr {$y_osc_vdd + 0.4}]
via4 7.0 $y_osc_vdd
# vss: the bottom rail down on metal2 under vdd's end, to the ring's vss end
set y_osc_vss [expr {$y_osc + 0.4}]
via1 $x_osc_tap $y_osc_vss
rect m2 [expr {$x_osc_tap - 0.25}] 1.75 [expr {$x_osc_tap + 0.25}] [expr {$y_osc_vss + 0.25}]
down42 $x_osc_tap 1.75
# osc_en and clk_osc: the cell's metal2 stubs straight down to the bottom edge
set x_osc_en [expr {$x_osc + 1.4}]
set x_clk_osc [expr {$x_osc + 31.25}]
rect m2 [expr {$x_osc_en - 0.1}] 0.0 [expr {$x_osc_en + 0.1}] [expr {$y_osc + 0.6}]
rect m2 [expr {$x_clk_osc - 0.1}] 0.0 [expr {$x_clk_osc + 0.1}] [expr {$y_osc + 0.6}]

# ---- Input path: pin to the right edge, top from the isolation to CI/CF's top bus ----
rect m3 [expr {$W - 0.6}] [expr {$y_iso - 3.4}] $W [expr {$y_iso - 0.4}]
rect m3 157.6 16.83 158.2 17.17
rect m3 148.8 16.83 157.6 18.03
rect m3 148.8 16.83 150.0 [expr {$y_cicf - 2.0}]

# ---- inn: a metal5 trunk from CI/CF's bus up to the comparator, a branch to the OTA ----
# The trunk continues CI/CF's second inn strap; a vss shield runs beside it on the left, grounded
# on a dummy unit below and on the comparator's vss strap above.
set inn_x 46.5
rect m5 [expr {$inn_x - 0.8}] 180.0 [expr {$inn_x + 0.8}] 262.3
via4 $inn_x 261.5
rect m4 45.95 261.5 46.45 262.85
via3 46.2 262.6
rect m5 [expr {$inn_x - 0.8}] 214.2 93.4 215.8
rect m5 91.8 214.2 93.4 229.3
via4 92.6 228.5
rect m4 91.35 228.25 93.4 228.75
via3 91.6 228.5
set shield_x 43.3
rect m5 [expr {$shield_x - 0.8}] 183.1 [expr {$shield_x + 0.8}] 260.7
via4 $shield_x 183.9
via4 $shield_x 259.9
rect m4 41.75 [expr {$y_cmp - 0.6}] [expr {$shield_x + 0.8}] 260.7

# ---- vp: metal4 from the OTA's inp column and from the comparator's stub up into the plate ----
set vp_top [expr {$y_pre + 3.8}]
via3 90.4 217.0
rect m4 85.75 216.75 90.65 217.25
rect m4 85.75 216.75 86.25 $vp_top
via3 44.2 264.0
rect m4 43.95 263.75 44.45 $vp_top

# ---- out: the right end of CI/CF's out bus, along under CI/CF and up the right margin on metal5, to the OTA, the comparator and the pin ----
via4 136.0 40.0
rect m5 135.2 39.2 204.8 40.8
rect m5 203.2 39.2 204.8 266.9
via4 204.0 200.0
rect m4 171.35 199.7 $W 200.3
via3 171.6 200.0
via4 204.0 266.1
rect m4 196.05 265.85 204.8 266.35
via3 196.3 266.1

# ---- Bias currents and bias_en: metal5 up the left, across the comparator, down to each block ----
# Left to right the risers are ibias_pre, bias_en, ibias_cmp and ibias_ota; the leftmost turns
# highest, so no run crosses another on metal5.
# bias_en comes from the isolation's stub on metal3 under CI/CF, then rises over CI/CF's dummy column.
via2 169.5 9.2
rect m3 15.0 9.03 169.67 9.37
via3 15.2 9.2
rect m4 14.95 9.2 15.45 11.2
via4 15.2 11.2
foreach {net x y_track y_turn} {
    ibias_pre 12.0 240.7 289.7
    bias_en 15.2 239.3 286.5
    ibias_cmp 18.4 241.4 279.9
    ibias_ota 21.6 240.0 275.5
} {
    via3 $x $y_track
    rect m4 [expr {$x - 0.25}] $y_track [expr {$x + 0.25}] 243.5
    via4 $x 243.5
    rect m5 [expr {$x - 0.8}] [expr {$net eq "bias_en" ? 10.4 : 242.7}] [expr {$x + 0.8}] [expr {$y_turn + 0.8}]
    set turn($net) $y_turn
    set riser($net) $x
}
# ibias_pre and bias_en: along the top of the comparator, then metal4 up to the precharge's stubs
set y_stub [expr {$y_pre - 4.6}]
foreach {net x_port} [list ibias_pre $pre_ibias bias_en $pre_bias_en] {
    set y $turn($net)
    rect m5 [expr {$riser($net) - 0.8}] [expr {$y - 0.8}] [expr {$x_port + 0.8}] [expr {$y + 0.8}]
    via4 $x_port $y
    rect m4 [expr {$x_port - 0.25}] $y [expr {$x_port + 0.25}] $y_stub
    down42 $x_port $y_stub
    rect m2 [expr {$x_port - 0.25}] $y_stub [expr {$x_port + 0.25}] [expr {$y_pre + 0.5}]
}
# ibias_cmp: across to the comparator's stub at its right end
set y $turn(ibias_cmp)
rect m5 [expr {$riser(ibias_cmp) - 0.8}] [expr {$y - 0.8}] 205.5 [expr {$y + 0.8}]
via4 204.7 $y
rect m4 204.45 278.7 204.95 $y
via3 204.7 278.7
# ibias_ota: across, then down beside the OTA's Miller capacitor to its ibias column
set y $turn(ibias_ota)
rect m5 [expr {$riser(ibias_ota) - 0.8}] [expr {$y - 0.8}] 173.6 [expr {$y + 0.8}]
rect m5 172.0 244.4 173.6 [expr {$y + 0.8}]
via4 172.8 245.2
rect m4 172.55 243.0 173.05 245.2
via3 172.8 243.0

# ---- Control inputs: comparator stubs to the right edge on metal4; hold also to the precharge ----
via3 105.9 284.3
rect m4 105.65 284.05 $W 284.55
rect m4 [expr {$pre_hold - 0.25}] 284.3 [expr {$pre_hold + 0.25}] $y_stub
down42 $pre_hold $y_stub
rect m2 [expr {$pre_hold - 0.25}] $y_stub [expr {$pre_hold + 0.25}] [expr {$y_pre + 0.5}]
via3 102.6 282.2
rect m4 102.35 281.95 $W 282.45
via3 192.7 266.8
rect m4 192.45 266.55 192.95 268.85
rect m4 192.45 268.35 $W 268.85
# clk crosses hold's riser on metal5
via3 128.7 290.6
rect m4 128.45 290.6 128.95 292.6
via4 128.7 292.6
rect m5 127.9 291.8 210.8 293.4
via4 210.0 292.6
rect m4 209.2 292.35 $W 292.85
# amp_en: the OTA's column to the right edge
via3 92.8 193.5
rect m4 92.55 193.25 $W 193.75
# conn and bias_en: the isolation's stubs down to the bottom edge
rect m2 169.36 0.0 169.64 10.2
rect m2 170.36 0.0 170.64 10.2

# ---- Labels: ports in the subcircuit's order, then the named inner nets ----
set e [expr {$W - 0.6}]
tag pin metal3 $e [expr {$y_iso - 3.4}] $W [expr {$y_iso - 0.4}] 1
tag out metal4 $e 199.7 $W 200.3 2
tag vref metal4 $e 268.35 $W 268.85 3
tag clk metal4 $e 292.35 $W 292.85 4
tag bias_en metal2 169.36 0.0 169.64 0.6 5
tag amp_en metal4 $e 193.25 $W 193.75 6
tag conn metal2 170.36 0.0 170.64 0.6 7
tag hold metal4 $e 284.05 $W 284.55 8
tag cal metal4 $e 281.95 $W 282.45 9
tag osc_en metal2 [expr {$x_osc_en - 0.1}] 0.0 [expr {$x_osc_en + 0.1}] 0.6 10
tag clk_osc metal2 [expr {$x_clk_osc - 0.1}] 0.0 [expr {$x_clk_osc + 0.1}] 0.6 11
tag vdd metal5 100.0 0.0 110.0 3.5 12
tag vss metal5 0.0 0.0 3.5 $H 13
tag inn metal5 [expr {$inn_x - 0.8}] 200.0 [expr {$inn_x + 0.8}] 210.0
tag vp metal4 85.75 220.0 86.25 225.0
tag top metal3 148.8 20.0 150.0 25.0

gds write build/gds/bocrx.gds
quit -noprompt
