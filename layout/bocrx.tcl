# bocrx macro: the six drawn blocks in one column, joined by straight straps

# Floorplan, bottom to top, 221 um wide: the isolation at the bottom right with its pin on the right
# edge, CI/CF with its inn bus up, the bias block beside the OTA, the comparator, then the precharge.
# vdd and vss run as a ring, metal5 up the sides and metal4 across the ends, 3 um each for 2 mA.
# Block straps run on metal4 under the ring's metal5, or on metal5 where a block uses metal4.
drc off
foreach cell {isolation cicf ota bias comparator} {
    gds read build/gds/$cell.gds
}
load bocrx -force
units internal
snap internal

# Paint in microns on the 5 nm grid
proc um {v} { return "[expr {round($v * 200.0) / 200.0}]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Place a block with its own origin at x, y, turned by angle
proc place {cell x y {angle 0}} {
    box 0 0 0 0
    if {$angle} {
        getcell $cell $angle child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# Vias centred at x, y, with their metal pads
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Set the outline and the block origins
set W 221.0
set y_iso 39.0
set y_cicf 44.0
set x_ota 96.0
set y_ota 247.0
set x_bias 6.0
set y_bias 233.0
set y_cmp 259.8
set y_pre 301.0
set H 532.0

# ---- Blocks ----
place isolation [expr {$W - 0.5}] $y_iso 180
place cicf 0 $y_cicf
place ota $x_ota $y_ota
place bias $x_bias $y_bias
place comparator 0 $y_cmp

# ---- Supply ring ----
# Sides on metal5, ends on metal4; vss outside, vdd inside
rect m5 0.0 0.0 3.5 $H
rect m5 [expr {$W - 3.5}] 0.0 $W $H
rect m4 0.0 0.0 $W 3.5
rect m4 0.0 [expr {$H - 3.5}] $W $H
rect m5 5.5 5.5 8.5 [expr {$H - 5.5}]
rect m5 [expr {$W - 8.5}] 5.5 [expr {$W - 5.5}] [expr {$H - 5.5}]
rect m4 5.5 5.5 [expr {$W - 5.5}] 8.5
rect m4 5.5 [expr {$H - 8.5}] [expr {$W - 5.5}] [expr {$H - 5.5}]
foreach {x y} [list 2.0 2.0 [expr {$W - 2.0}] 2.0 2.0 [expr {$H - 2.0}] [expr {$W - 2.0}] [expr {$H - 2.0}] \
        7.0 7.0 [expr {$W - 7.0}] 7.0 7.0 [expr {$H - 7.0}] [expr {$W - 7.0}] [expr {$H - 7.0}]] {
    via4 $x $y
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
rect m4 0.5 [expr {$y_cmp - 0.6}] 41.75 [expr {$y_cmp + 1.57}]
via4 2.0 [expr {$y_cmp + 0.4}]
via3 38.0 [expr {$y_cmp + 2.1}]
rect m4 5.5 [expr {$y_cmp + 1.93}] 38.25 [expr {$y_cmp + 3.5}]
via4 7.0 [expr {$y_cmp + 2.7}]

# ---- Input path: pin to the right edge, top from the isolation to CI/CF's top bus ----
rect m3 [expr {$W - 0.6}] [expr {$y_iso - 3.4}] $W [expr {$y_iso - 0.4}]
rect m3 157.6 16.83 158.2 17.17
rect m3 148.8 16.83 157.6 18.03
rect m3 148.8 16.83 150.0 [expr {$y_cicf - 2.0}]

# ---- Labels: ports in the subcircuit's order, then the named inner nets ----
box [um [expr {$W - 0.6}]] [um [expr {$y_iso - 3.4}]] [um $W] [um [expr {$y_iso - 0.4}]]
label pin c metal3
port make 1
box [um 0.5] [um 0.5] [um 3.5] [um 3.5]
label vss c metal4

gds write build/gds/bocrx.gds
quit -noprompt
