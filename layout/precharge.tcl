# Precharge layout

# The 44 decoupling MIM units cover the block on metal3, capm and metal4. Under them, on metal1 and
# metal2 only: an NMOS row and a PMOS row facing one channel of metal1 tracks, the filter's MOS
# capacitors, the boost replica's diodes and the filter resistor. Ports are on the bottom edge.

# Remove the last build first, so a failed run leaves no GDS behind
file delete -force build/gds/precharge.gds

drc off
cellname rename (UNNAMED) precharge
units internal
snap internal
set pins [dict create]

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Tie a metal1 point to the vss plate above: via1, then via2 into the MIM bottom plate
proc to_plate {x y} {
    via1 $x $y
    via2 $x $y
}

# Record a pin that rises or falls on metal2 to its net's track in the channel
proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

# Place a generated transistor centred at (cx, cy), gates contacted at both ends, no guard ring
proc fet {name model w l nf cx cy} {
    global dev
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0] { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($cx * $scale) - ($x2 - $x1) / 2}] [expr {round($cy * $scale) - ($y2 - $y1) / 2}]
    select clear
    set pitch [expr {$l == 0.15 ? ($nf == 1 ? 0.44 : 0.48) : $l + 0.29}]
    set kind [string index $model 0]
    set dev($name) [list $cx $cy $w $l $nf $pitch $kind]
}

# Source-drain strip k, poly centre of finger f, gate pad centre on one side
proc nf {name} { return [lindex $::dev($name) 4] }
proc sd {name k} {
    lassign $::dev($name) cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}
proc gate_x {name f} { return [expr {[sd $name $f] + [lindex $::dev($name) 5] / 2.0}] }
proc pad_y {name side} {
    lassign $::dev($name) cx cy w l nf pitch kind
    set off [expr {$kind eq "p" ? 0.32 : 0.275}]
    return [expr {$side eq "top" ? $cy + $w / 2.0 + $off : $cy - $w / 2.0 - $off}]
}

# Metal1 bar over the gate pads on one side, from the first gate to x2, of the pads' own height
proc gate_bar {name side x2} {
    lassign $::dev($name) cx cy w l nf
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set y [pad_y $name $side]
    rect m1 [expr {[gate_x $name 0] - $half}] [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Diffusion width of an nf-finger device
proc diff_w {l nf} {
    set pitch [expr {$l == 0.15 ? ($nf == 1 ? 0.44 : 0.48) : $l + 0.29}]
    return [expr {$nf * $pitch + 0.29}]
}

# Place a device of a channel row, its diffusion edge on the channel side at y_edge
# side is bottom for the NMOS row below the channel and top for the PMOS row above it. Each strip
# gets a via1 at its channel end, and the gate bar on the channel side a via1 beyond the last strip.
proc row_fet {name model w l nf gate strips} {
    global cursor
    set kind [string index $model 0]
    set width [diff_w $l $nf]
    set cx [expr {$cursor + $width / 2.0}]
    if {$kind eq "n"} {
        set cy [expr {$::y_n - $w / 2.0}]
        set side top
        set ys [expr {$::y_n - 0.16}]
    } else {
        set cy [expr {$::y_p + $w / 2.0}]
        set side bottom
        set ys [expr {$::y_p + 0.16}]
    }
    fet $name $model $w $l $nf $cx $cy
    if {[llength $strips] != $nf + 1} { error "$name has $nf fingers but [llength $strips] strips" }
    set k 0
    foreach net $strips {
        via1 [sd $name $k] $ys
        pin $net [sd $name $k] $ys
        incr k
    }
    set xg [expr {[sd $name $nf] + 0.5}]
    gate_bar $name $side [expr {$xg + 0.16}]
    via1 $xg [pad_y $name $side] 1
    pin $gate $xg [pad_y $name $side]
    # Join the far pads too, which also gives a short gate's pad metal1's least area
    set far [expr {$side eq "top" ? "bottom" : "top"}]
    gate_bar $name $far [expr {[gate_x $name [expr {$nf - 1}]] + max($l / 2.0 - 0.02, 0.145) + 0.1}]
    set cursor [expr {$cursor + $width + 0.9}]
}

# Strap a large device: sources on one metal2 strap, drains on another, each 1 um wide, the gate bar
# on one side. Returns the x of the gate's via beyond the last strip.
proc strapped {name side y_src y_drn} {
    set n [nf $name]
    for {set k 0} {$k <= $n} {incr k} {
        via1 [sd $name $k] [expr {$k % 2 == 0 ? $y_src : $y_drn}]
    }
    rect m2 [expr {[sd $name 0] - 0.13}] [expr {$y_src - 0.5}] [expr {[sd $name $n] + 0.13}] [expr {$y_src + 0.5}]
    rect m2 [expr {[sd $name 1] - 0.13}] [expr {$y_drn - 0.5}] [expr {[sd $name [expr {$n - 1}]] + 0.13}] [expr {$y_drn + 0.5}]
    set xg [expr {[sd $name $n] + 0.5}]
    gate_bar $name $side [expr {$xg + 0.16}]
    via1 $xg [pad_y $name $side] 1
    # Enclose the via on metal2 beyond the pad, away from the column
    set yp [pad_y $name $side]
    set dy [expr {$side eq "bottom" ? -0.215 : 0.215}]
    rect m2 [expr {$xg - 0.16}] [expr {min($yp, $yp + $dy)}] [expr {$xg + 0.16}] [expr {max($yp, $yp + $dy)}]
    return $xg
}

# MIM array
# Columns of units, capm left edges; E units have the kit's bottom-plate strip on their right, W units
# are flipped to put it on their left. Two strips share each 1.845 um gap (the strip to the next top
# plate is 0.4 um, the wide-metal4 space); a gap with no strip is 0.84 um (capm.2a) because one metal3
# plate runs under all units, which are all on vss. Rows are 30.84 um apart for the same reason.
set y_mim 6.5
set col_side {E W E W E W W}
set col_x {0.2}
for {set i 1} {$i < 7} {incr i} {
    set prev [lindex $col_side [expr {$i - 1}]]
    set here [lindex $col_side $i]
    set gap [expr {($prev eq "E" || $here eq "W") ? 1.845 : 0.84}]
    lappend col_x [expr {[lindex $col_x end] + 30.0 + $gap}]
}
set pitch_y 30.84
set rows 7
set width [expr {[lindex $col_x end] + 30.2}]
set top [expr {$y_mim + ($rows - 1) * $pitch_y + 30.2}]

# Use six full rows and two units of the seventh, 44 in all
proc unit_used {column row} { return [expr {$row < 6 || $column < 2}] }

set units 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        if {![unit_used $column $row]} continue
        set cx [lindex $col_x $column]
        set cy [expr {$y_mim + $row * $pitch_y}]
        set flip [expr {[lindex $col_side $column] eq "W"}]
        set x [expr {$cx - ($flip ? 1.66 : 0.2)}]
        box [um $x] [um [expr {$cy - 0.2}]] [um $x] [um [expr {$cy - 0.2}]]
        incr units
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cdec$units w 30 l 30
        if {$flip} {
            select cell Cdec$units
            sideways
            select clear
        }
    }
}

# One bottom plate: metal3 over the whole block above the bus
rect m3 0 [expr {$y_mim - 0.2}] $width $top

# Join the top plates of each column on metal4, and the columns along a metal4 bus below the array
set bus_y1 [expr {$y_mim - 3.2}]
set bus_y2 [expr {$y_mim - 0.6}]
rect m4 0.5 $bus_y1 [expr {$width - 0.5}] $bus_y2
for {set column 0} {$column < 7} {incr column} {
    set cx [lindex $col_x $column]
    rect m4 [expr {$cx + 1.0}] [expr {$bus_y2 - 0.1}] [expr {$cx + 29.0}] [expr {$y_mim + 0.5}]
    for {set row 1} {$row < $rows} {incr row} {
        if {![unit_used $column $row]} continue
        set cy [expr {$y_mim + $row * $pitch_y}]
        rect m4 [expr {$cx + 1.0}] [expr {$cy - $pitch_y + 29.5}] [expr {$cx + 29.0}] [expr {$cy + 0.5}]
    }
}

# Gaps where via2 may reach the plate, 0.24 um clear of each capm edge: the columns with strips
set plate_gaps {}
foreach i {0 2 4 5} {
    set x0 [expr {[lindex $col_x $i] + 30.0 + 0.24}]
    lappend plate_gaps [list $x0 [expr {$x0 + 1.845 - 0.48}]]
}

# Channel rows
# NMOS diffusions end at y_n below the channel and PMOS diffusions start at y_p above it.
set y_n 12.5
set track_y0 [expr {$y_n + 1.0}]
set track_pitch 0.7
# vbst carries the replica's current from its cut to its diodes; vbst_s, the same net, takes the
# boost switch to a point inside the diodes, so the switch sees their voltage and not the 0.3 mA
# times the wiring's resistance.
# Above the NMOS row the PMOS row has only the mirror, whose nets take the four top tracks, so no
# column from below meets one from above.
set tracks {vss nand_mid dly hold_late vbst vbst_s dbst bias_en_b boost_late boost_mid boost boost_b hold bias_en vp ibias ibias_filt src_mid vdd}
# The vdd track is 0.8 um wide, grown towards the PMOS row.
set y_p [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch + 1.3}]
proc track {net} { return [expr {$::track_y0 + [lsearch $::tracks $net] * $::track_pitch}] }

# Place the PMOS row: logic, the mirror release and filter bypass, the mirror, the boost replica source
# The mirror's fingers run D RR T RR RR B RR D (D dummies, R the reference, T and B the main source's
# stacked halves of four and six fingers), about one centroid; the replica source is the reference's
# 1 um finger 96 times.
set cursor 3.0
row_fet XMeip pfet_01v8 1 0.5 1 bias_en {vdd bias_en_b}
row_fet XMnap pfet_01v8 1 0.15 1 bias_en {vdd boost_b}
row_fet XMnbp pfet_01v8 1 0.15 1 hold_late {boost_b vdd}
row_fet XMoffp pfet_01v8 1 0.5 1 bias_en {vdd ibias}
row_fet XMbip pfet_01v8 2 0.5 1 boost_b {vdd boost}
row_fet XMd1p pfet_01v8 1 1 1 boost {vdd boost_mid}
row_fet XMd2p pfet_01v8 1 1 1 boost_mid {vdd boost_late}
row_fet XMfbyp pfet_01v8_lvt 2 0.35 1 boost_b {ibias ibias_filt}
set x_vdd1 [expr {$cursor + 0.1}]
set cursor [expr {$cursor + 1.0}]
row_fet XMdum1 pfet_01v8_lvt 1 1 2 vdd {vdd vdd vdd}
row_fet XMref1 pfet_01v8_lvt 1 1 2 ibias {vdd ibias vdd}
row_fet XMsrct pfet_01v8_lvt 1 1 4 ibias_filt {vdd src_mid vdd src_mid vdd}
row_fet XMref2 pfet_01v8_lvt 1 1 2 ibias {vdd ibias vdd}
row_fet XMref3 pfet_01v8_lvt 1 1 2 ibias {vdd ibias vdd}
row_fet XMsrcb pfet_01v8_lvt 1 1 6 ibias_filt {vp src_mid vp src_mid vp src_mid vp}
row_fet XMref4 pfet_01v8_lvt 1 1 2 ibias {vdd ibias vdd}
row_fet XMdum2 pfet_01v8_lvt 1 1 2 vdd {vdd vdd vdd}
set x_vdd2 [expr {$cursor + 0.1}]
set cursor [expr {$cursor + 1.0}]
set strips {}
for {set k 0} {$k <= 96} {incr k} { lappend strips [expr {$k % 2 ? "dbst" : "vdd"}] }
row_fet XMbsrc pfet_01v8_lvt 1 1 96 ibias $strips
set x_vdd3 [expr {$cursor + 0.1}]
row_fet XMdl1p pfet_01v8 0.42 6 1 hold {vdd dly}
row_fet XMdl2p pfet_01v8 1 0.5 1 dly {vdd hold_late}
set x_vdd4 [expr {$cursor + 0.1}]
set p_right [expr {$cursor + 1.0}]

# Place the NMOS row under the mirror, where the PMOS row's columns stay on the upper tracks
# The boost switch and the replica cut are each two single-finger halves, so every gate is
# contacted on the channel side.
set cursor 19.5
set n_left $cursor
row_fet XMein nfet_01v8 0.42 0.15 1 bias_en {vss bias_en_b}
row_fet XMnbn nfet_01v8 1 0.15 1 hold_late {vss nand_mid}
row_fet XMnan nfet_01v8 1 0.15 1 bias_en {nand_mid boost_b}
row_fet XMbin nfet_01v8 1 0.15 1 boost_b {vss boost}
row_fet XMd1n nfet_01v8 0.42 1 1 boost {vss boost_mid}
row_fet XMd2n nfet_01v8 0.42 1 1 boost_mid {vss boost_late}
row_fet XMclamp nfet_01v8 2 0.15 1 bias_en_b {vss vp}
row_fet XMbswa nfet_01v8 4 0.15 1 boost {vp vbst_s}
row_fet XMbswb nfet_01v8 4 0.15 1 boost {vbst_s vp}
row_fet XMbcuta nfet_01v8 4 0.15 1 boost_late {vbst dbst}
row_fet XMbcutb nfet_01v8 4 0.15 1 boost_late {dbst vbst}
row_fet XMdio nfet_01v8_lvt 10 1 1 vp {vss vp}
# The bypass's NMOS half, then the delay of hold's fall: a weak pull-up onto a gate capacitor
set cursor [expr {$cursor + 0.6}]
row_fet XMfbypn nfet_01v8_lvt 4 0.15 1 boost {ibias ibias_filt}
set cursor [expr {$cursor + 0.6}]
row_fet XMdl1n nfet_01v8 1 0.15 1 hold {vss dly}
set cursor [expr {$cursor + 0.6}]
row_fet XMdl2n nfet_01v8 0.42 0.15 1 dly {vss hold_late}
set cursor [expr {$cursor + 0.6}]
row_fet XMdcap nfet_01v8 10 10 1 dly {vss vss}
set n_right $cursor

# Tie the substrate under the NMOS row
tap psubdiff [expr {$n_left - 1.0}] 1.0 [expr {$n_right + 0.6}] 1.6
via1 [expr {$n_right + 0.2}] 1.3
pin vss [expr {$n_right + 0.2}] 1.3

# Well of the PMOS row and the filter capacitors, tied along the row's top
set y_ntap [expr {$y_p + 5.0}]
set y_cf [expr {$y_ntap + 2.2}]
# The filter capacitors' fingers are 10 um tall
set cf_w 10
rect nwell 1.0 [expr {$y_p - 1.2}] $p_right [expr {$y_cf + $cf_w + 1.65}]
tap nsubdiff 2.0 $y_ntap [expr {$p_right - 0.4}] [expr {$y_ntap + 0.6}]
set y_tap [expr {$y_ntap + 0.3}]
foreach x [list 2.4 $x_vdd1 $x_vdd2 $x_vdd3 $x_vdd4] {
    via1 $x $y_tap
    pin vdd $x $y_tap
}

# Filter capacitors: five gate capacitors to vdd
# Every strip is vdd and drops to the well tap; the top gate bar carries ibias_filt to the corridor.
set x_cor_vbst [expr {$p_right + 2.0}]
set x_cor_filt [expr {$x_cor_vbst + 1.0}]
set x_cor_ibias [expr {$x_cor_filt + 1.0}]
set cursor 3.0
foreach name {XMcf1 XMcf2 XMcf3 XMcf4 XMcf5} {
    set dw [diff_w 10 3]
    fet $name pfet_01v8_lvt $cf_w 10 3 [expr {$cursor + $dw / 2.0}] [expr {$y_cf + $cf_w / 2.0}]
    for {set k 0} {$k <= 3} {incr k} {
        via1 [sd $name $k] [expr {$y_cf + 0.16}]
        rect m2 [expr {[sd $name $k] - 0.1}] $y_tap [expr {[sd $name $k] + 0.1}] [expr {$y_cf + 0.16}]
        via1 [sd $name $k] $y_tap
    }
    set cursor [expr {$cursor + $dw + 1.2}]
}
gate_bar XMcf1 top [expr {$x_cor_filt + 0.16}]
# Tap the well above the capacitors too, so no p-diffusion is 15 um from a tap, and join it to the
# lower tap's vdd at the left edge
set y_ttap [expr {$y_cf + $cf_w + 0.85}]
tap nsubdiff 2.0 $y_ttap [expr {$p_right - 0.4}] [expr {$y_ttap + 0.6}]
via1 2.4 [expr {$y_ttap + 0.3}]
rect m2 2.3 $y_tap 2.5 [expr {$y_ttap + 0.3}]
via1 $x_cor_filt [pad_y XMcf1 top] 1
pin ibias_filt $x_cor_filt [pad_y XMcf1 top]

# Boost replica diodes: two units side by side, the third above them
# Sources on the upper strap, drains on the lower; the lower gate bar drops to the drain strap.
set y_d1 [expr {$y_cf + $cf_w + 5.0}]
# One unit of 47 fingers of the main diode's 10 um, across the first gap of the plate
set placed [list XMbdio 3.0 $y_d1]
foreach {name x y} $placed {
    fet $name nfet_01v8_lvt 10 1 47 [expr {$x + [diff_w 1 47] / 2.0}] [expr {$y + 5.0}]
    set y_src [expr {$y + 7.5}]
    set y_drn [expr {$y + 2.5}]
    set xg [strapped $name bottom $y_src $y_drn]
    rect m2 [expr {$xg - 0.16}] [pad_y $name bottom] [expr {$xg + 0.16}] $y_drn
    rect m2 [expr {[sd $name 1] - 0.13}] [expr {$y_drn - 0.5}] [expr {$x_cor_vbst + 0.13}] [expr {$y_drn + 0.5}]
    # Take the sources into the plate in each gap that the device spans, clear of the source vias
    foreach gap $plate_gaps {
        lassign $gap g1 g2
        if {$g1 < [sd $name 0] || $g2 > [sd $name [nf $name]]} continue
        for {set x $g1} {$x <= $g2} {set x [expr {$x + 0.05}]} {
            set k [expr {2 * round(([sd $name 0] - $x) / -2.58)}]
            if {abs($x - [sd $name $k]) >= 0.35} {
                via2 $x $y_src
                break
            }
        }
    }
}
set y_vbst_top [expr {$y_d1 + 2.5}]

# Tie the substrate below and between the diode rows, into the plate in each wide gap
foreach y [list [expr {$y_d1 - 2.3}] [expr {$y_d1 + 11.7}]] {
    tap psubdiff 2.0 $y [expr {$p_right - 0.4}] [expr {$y + 0.6}]
    foreach gap $plate_gaps {
        lassign $gap g1 g2
        if {$g2 < $p_right - 1.0} { to_plate [expr {($g1 + $g2) / 2.0}] [expr {$y + 0.3}] }
    }
}

# Filter resistor: a serpentine of 20 fingers of 26.25 um, both ends at its bottom
set x_res [expr {$x_cor_ibias + 3.0}]
set y_res [expr {$y_d1 - 1.0}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {key value} {l 26.25 nx 20 snake 1 guard 0} { dict set p $key $value }
box [um $x_res] [um $y_res] [um $x_res] [um $y_res]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRfilt {*}$p
select clear
# Lay it over the PMOS row's n-well, grown up to it, so its body couples to vdd like the gate
# capacitors and supply ripple does not reach the source's gate through the substrate
rect nwell [expr {$p_right - 1.0}] [expr {$y_cf + $cf_w + 0.4}] [expr {$p_right + 1.0}] [expr {$y_cf + $cf_w + 1.65}]
rect nwell [expr {$p_right + 0.5}] [expr {$y_cf + $cf_w + 0.4}] [expr {$x_res + 17.0}] [expr {$y_res + 29.0}]

# Take each end from its local interconnect pad up to metal2
proc res_end {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.6}] [expr {$x + 0.085}] [expr {$y + 0.6}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.66}] [expr {$x + 0.145}] [expr {$y + 0.66}]
    via1 $x [expr {$y + 0.4}]
}
set y_end [expr {$y_res + 1.08}]
set x_end1 [expr {$x_res + 0.175}]
set x_end2 [expr {$x_res + 15.945}]
res_end $x_end1 $y_end
res_end $x_end2 $y_end
set y_e [expr {$y_end + 0.4}]

# Corridor: ibias_filt to the resistor's left end, ibias under it to the right end
rect m2 [expr {$x_cor_filt - 0.13}] [expr {$y_e - 0.16}] [expr {$x_end1 + 0.13}] [expr {$y_e + 0.16}]
pin ibias_filt $x_cor_filt $y_e
set y_i [expr {$y_e - 1.0}]
rect m2 [expr {$x_cor_ibias - 0.13}] [expr {$y_i - 0.16}] [expr {$x_end2 + 0.13}] [expr {$y_i + 0.16}]
rect m2 [expr {$x_end2 - 0.13}] $y_i [expr {$x_end2 + 0.13}] $y_e
pin ibias $x_cor_ibias $y_i
pin vbst $x_cor_vbst $y_vbst_top

# Sense the diodes' drain strap where its voltage is near their mean: the current enters both
# straps at the corridor, so the point lies towards the far end of the lower row's right unit.
# The sense column rises between two strips of the replica source and between two filter capacitors.
set x_sense [expr {[sd XMbsrc 32] + 0.645}]
pin vbst_s $x_sense [expr {$y_d1 + 2.5}]

# Bottom edge: the vp bus's tap on metal3, the vss tab and the ports on metal2
# The metal3 island is 1.4 um below the lowest capm (capm.11 and capm.2b ask 1.34 um).
set x_vp [sd XMbsrc -2]
rect m3 [expr {$x_vp - 1.2}] $bus_y1 [expr {$x_vp + 0.4}] [expr {$y_mim - 1.4}]
rect via3 [expr {$x_vp - 1.0}] [expr {$bus_y1 + 0.3}] [expr {$x_vp - 0.4}] [expr {$y_mim - 1.7}]
via2 $x_vp [expr {$bus_y1 + 0.9}]
pin vp $x_vp [expr {$bus_y1 + 0.9}]
rect m4 [expr {$x_vp - 1.0}] 0 [expr {$x_vp + 1.0}] $bus_y1
set x_vss 70.0
rect m3 [expr {$x_vss - 1.5}] 0 [expr {$x_vss + 1.5}] [expr {$y_mim}]

# Ports below source strips of the replica source, whose columns stay above the vdd track
# vdd's column is 1 um wide for the replica's 0.3 mA.
# The same places as before the main source grew by eight fingers, where the macro's straps meet them
set port_x [dict create vdd [sd XMbsrc 22] ibias [sd XMbsrc 34] bias_en [sd XMbsrc 46] hold [sd XMbsrc 58]]
set port_half [dict create vdd 0.5 ibias 0.25 bias_en 0.25 hold 0.25]
dict for {net x} $port_x {
    rect m2 [expr {$x - [dict get $port_half $net]}] 0 [expr {$x + [dict get $port_half $net]}] 1.0
    pin $net $x 0.5
}
set x [dict get $port_x vdd]
rect m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {[track vdd] + 0.5}]
rect via1 [expr {$x - 0.4}] [expr {[track vdd] - 0.1}] [expr {$x + 0.4}] [expr {[track vdd] + 0.5}]

# The vss track joins the plate in two wide gaps under the replica source
foreach gap [lrange $plate_gaps 1 2] {
    lassign $gap g1 g2
    set x [expr {($g1 + $g2) / 2.0}]
    via2 $x [track vss]
    pin vss $x [track vss]
}

# Check the pins against the tracks, then that no two columns of different nets come closer
# than 0.44 um while they overlap in height
if {[lsort [dict keys $pins]] ne [lsort $tracks]} {
    error "tracks and pins differ: [lsort [dict keys $pins]]"
}
set columns {}
foreach net $tracks {
    foreach p [dict get $pins $net] {
        lassign $p x y0
        set y [track $net]
        lappend columns [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    }
}
check_columns $columns

# Draw each track and its columns
foreach net $tracks {
    set y [track $net]
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend xs $x
        rect m2 [expr {$x - 0.1}] [expr {min($y0, $y)}] [expr {$x + 0.1}] [expr {max($y0, $y)}]
        via1 $x $y
    }
    set y2 [expr {$net eq "vdd" ? $y + 0.63 : $y + 0.17}]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y2
}

# Label the ports in the subcircuit's order, on the bottom edge
set index 1
set edges [list vp metal4 [expr {$x_vp - 1.0}] [expr {$x_vp + 1.0}]]
foreach net {ibias bias_en hold vdd} {
    set x [dict get $port_x $net]
    set h [dict get $port_half $net]
    lappend edges $net metal2 [expr {$x - $h}] [expr {$x + $h}]
}
lappend edges vss metal3 [expr {$x_vss - 1.5}] [expr {$x_vss + 1.5}]
foreach {net layer x1 x2} $edges {
    box [um $x1] 0 [um $x2] [um 0.5]
    label $net c $layer
    port make $index
    incr index
}

# Write the GDS
puts "OUTLINE $width x $top um, $units MIM units"
select top cell
file mkdir build/gds
gds write build/gds/precharge.gds
quit -noprompt
