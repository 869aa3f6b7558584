# Two-stage Miller OTA layout

load ota -force
units internal
snap internal

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Keep this block's own vias, whose metal2, metal3 and metal4 pads are square
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Ring side, with contacts only between the strips, clear of the strips' own
proc ring_side {diff x strips} {
    tap $diff $x [lindex $strips end] [expr {$x + 0.6}] [lindex $strips 0] 0
    foreach upper [lrange $strips 0 end-1] lower [lrange $strips 1 end] {
        tap_cuts $diff $x [expr {$lower + 0.8}] [expr {$x + 0.6}] [expr {$upper - 0.8}]
    }
}

# Place a generated device centred at (cx, cy), with no guard ring
proc fet {name type w l nf cx cy {options {}}} {
    global dev
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    foreach {key value} $options { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($cx * $scale) - ($x2 - $x1) / 2}] [expr {round($cy * $scale) - ($y2 - $y1) / 2}]
    select clear
    set pitch [expr {$l == 0.15 ? ($nf == 1 ? 0.44 : 0.48) : $l + 0.29}]
    set dev($name) [list $cx $cy $w $l $nf $pitch]
}

# Finger count, source-drain strip k, poly centre of finger f, gate pad centre
proc nf {name} { return [lindex $::dev($name) 4] }
proc sd {name k} {
    global dev
    lassign $dev($name) cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}
proc gate_x {name f} { return [expr {[sd $name $f] + [lindex $::dev($name) 5] / 2.0}] }
proc pad_y {name side} {
    lassign $::dev($name) cx cy w
    return [expr {$side eq "top" ? $cy + $w / 2.0 + 0.32 : $cy - $w / 2.0 - 0.32}]
}

# Centre of an nf-finger device whose first strip lies gap right of the last strip of name
proc right_of {name gap nf pitch} { return [expr {[sd $name [nf $name]] + $gap + $nf * $pitch / 2.0}] }

# Via from strips k0, k0+step, ... up to k1 onto a track at y
proc strap {name y k0 k1 {step 2}} {
    for {set k $k0} {$k <= $k1} {incr k $step} { via1 [sd $name $k] $y }
}

# Metal1 bar over the gate pads on one side
proc gate_bar {name side {x1 ""} {x2 ""}} {
    lassign $::dev($name) cx cy w l nf
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$x1 eq ""} { set x1 [expr {[gate_x $name 0] - $half}] }
    if {$x2 eq ""} { set x2 [expr {[gate_x $name [expr {$nf - 1}]] + $half}] }
    set y [pad_y $name $side]
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Short source, drain and gate of a dummy on one metal1 block
proc dummy_block {name} {
    lassign $::dev($name) cx cy w l nf
    rect metal1 [expr {[sd $name 0] - 0.115}] [expr {$cy - $w / 2.0 - 0.435}] [expr {[sd $name $nf] + 0.115}] [expr {$cy + $w / 2.0 + 0.435}]
}

# Floorplan: rows A and B in one n-well on vdd, the pair's rows C and D in a well of their own on
# tail, rows E and F on the substrate
# The tail's row sets the ring's width, and its 5 um switch fingers the row's height.
# The pair's well sits 2 um lower than a shared well would, for the wells' spacing.
set ringl -1.2
set ringr 71.2
set tapn {0 -7.16 -14.12}
set tapt {-23.68 -31.24}
set tapp {-32.84 -51.40 -58.96}
set ya -3.58
set yb -10.64
set yc -19.9
set yd -27.46
set ye -42.12
set yf -55.18

# Columns on metal3: left, then right of the array
set col_enb -2.0
set col_amp -3.2
set col_inn -4.4
set col_inp -5.6
set col_tail 72.0
set col_mir 73.2
set col_stage1 74.4
set col_out 75.6
set col_ibias 76.8
set col_vss 78.0

# Place row A: enable inverter PMOS, second-stage switch and source, bias diode and its switch
fet Minvp pfet_01v8 4 0.15 1 0.865 $ya
fet Msw2 pfet_01v8 5 0.15 12 [expr {2.145 + 6 * 0.48}] $ya
fet Msrc2 pfet_01v8 4 0.5 56 [right_of Msw2 1.29 56 0.79] $ya
fet Mdiode pfet_01v8 4 0.5 2 [right_of Msrc2 2.27 2 0.79] $ya
fet Mswd pfet_01v8 2 0.15 1 [expr {[lindex $dev(Mdiode) 0] + 2.45}] [expr {$ya - 0.5}]

# Place row B: tail switch and tail source
fet Mswt pfet_01v8 5 0.15 16 [expr {0.645 + 8 * 0.48}] $yb
fet Mtail pfet_01v8 4 0.5 76 [right_of Mswt 1.29 76 0.79] $yb

# Place rows C and D: input pair, dummies at both ends
# The generator's source strips are the odd ones, the pair's drains. Their metal1 stops at the
# drain vias, which takes about 20 fF of wiring off stage1 and off mir.
foreach row {c d} y [list $yc $yd] {
    fet Mpair$row pfet_01v8_lvt 5 0.5 80 34.815 $y {viasrc +42}
    fet Mpdl$row pfet_01v8_lvt 5 0.5 2 1.435 $y
    fet Mpdr$row pfet_01v8_lvt 5 0.5 2 68.195 $y
}

# Place row E: NMOS mirror, its diode half left of its output half, dummies at both ends
# Rows E and F sit at the right, next to the columns, to keep stage1 short. Each half has its own
# sources, for its degeneration resistor, so the halves no longer share strips.
fet MmirA nfet_01v8_lvt 16 1 14 37.745 $ye {viasrc +30}
fet MmirB nfet_01v8_lvt 16 1 14 56.795 $ye {viasrc +30}
fet Mmdl nfet_01v8_lvt 16 1 2 26.435 $ye
fet Mmdr nfet_01v8_lvt 16 1 2 68.115 $ye

# Place the degeneration resistors left of the mirror, in generic poly, 4 um wide and 1.65 um long
set xra 9.0
set xrb 2.5
# Each upper end's metal1 spans 3.86 to 5.9 um above its origin, under its source track
set yra [expr {$ye + 3.15 - 4.8775}]
set yrb [expr {$ye + 5.0 - 4.8775}]
foreach {name x y} [list RdegA $xra $yra RdegB $xrb $yrb] {
    set p [sky130::sky130_fd_pr__res_generic_po_defaults]
    foreach {key value} {w 4 l 1.65 guard 0} { dict set p $key $value }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name {*}$p
}

# Place row F: enable inverter NMOS, driver, off clamp
fet Minvn nfet_01v8 2 0.15 1 0.865 $yf
fet Mdrv nfet_01v8_lvt 5 0.5 22 58.465 $yf
fet Moff nfet_01v8 1 0.15 1 68.665 $yf

# Place the Miller capacitor and the nulling device in its own well
set ccx 90.93
set ccy -10.7
box [um [expr {$ccx - 10.93}]] [um [expr {$ccy - 10.2}]] [um [expr {$ccx - 10.93}]] [um [expr {$ccy - 10.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cc w 21 l 21
set yz -31.5
set zx 77.4
fet Mzero pfet_01v8_lvt 10 0.35 10 $zx $yz

# Place the bias gate's bypass to vdd below the Miller capacitor, in a well of its own on vdd
# Four 12 x 4 um fingers, so no diffusion lies 15 um or more from the tap below; the well keeps
# 1.6 um from the nulling device's, which is on stage1.
set bx 92.8
set by -33.6
fet Mbyp pfet_01v8_lvt 12 4 4 $bx $by

# Draw wells and taps
# The pair's well is tied to tail, so supply ripple does not reach the pair through its body.
rect nwell -1.6 [expr {[lindex $tapn end] - 0.6}] [expr {$ringr + 0.4}] 0.6
rect nwell -1.6 [expr {[lindex $tapt end] - 0.6}] [expr {$ringr + 0.4}] [expr {[lindex $tapn end] - 1.9}]
foreach y [concat $tapn $tapt] { tap nsubdiff $ringl [expr {$y - 0.3}] $ringr [expr {$y + 0.3}] }
foreach strips [list $tapn $tapt] {
    ring_side nsubdiff $ringl $strips
    ring_side nsubdiff [expr {$ringr - 0.6}] $strips
}
foreach y $tapp { tap psubdiff $ringl [expr {$y - 0.3}] $ringr [expr {$y + 0.3}] }
ring_side psubdiff $ringl $tapp
ring_side psubdiff [expr {$ringr - 0.6}] $tapp
rect nwell [expr {$zx - 4.0}] [expr {$yz - 7.1}] [expr {$zx + 4.0}] [expr {$yz + 5.9}]
tap nsubdiff [expr {$zx - 3.6}] [expr {$yz - 6.7}] [expr {$zx + 3.6}] [expr {$yz - 6.1}]

rect nwell 83.0 -42.7 102.4 -27.0
tap nsubdiff 83.6 -42.3 101.8 -41.7

# Wire a half of the enable inverter: both gate bars, joined to the amp_en column from the left
proc enable_gate {name} {
    global col_amp
    gate_bar $name bottom [expr {[sd $name 0] - 0.6}]
    gate_bar $name top
    set xg [expr {[sd $name 0] - 0.55}]
    via1 $xg [pad_y $name bottom]
    hwire metal2 [pad_y $name bottom] $col_amp $xg 0.16
    via2 $col_amp [pad_y $name bottom]
}

# Wire an enable switch from vdd into a current source, and the source's drain to its column
# The switch's gates go to en_b on the low track, vdd comes in on the high track, and the middle track
# joins the switch to the source.
proc switched_source {switch source y drain_y column} {
    global col_enb ringl
    set lo [expr {$y - 1.15}]
    set hi [expr {$y + 1.15}]
    set xj [expr {[sd $switch 0] - 0.45}]
    gate_bar $switch top $xj
    gate_bar $switch bottom $xj
    vwire metal1 $xj [pad_y $switch bottom] [pad_y $switch top] 0.13
    via1 $xj $lo
    hwire metal2 $lo $col_enb $xj
    via2 $col_enb $lo
    hwire metal2 $hi [expr {$ringl + 0.3}] [sd $switch [nf $switch]]
    via1 [expr {$ringl + 0.3}] $hi
    strap $switch $hi 0 [nf $switch]
    hwire metal2 $y [sd $switch 1] [sd $source [nf $source]]
    strap $switch $y 1 [nf $switch]
    strap $source $y 0 [nf $source]
    hwire metal2 $drain_y [sd $source 1] $column
    strap $source $drain_y 1 [nf $source]
    via2 $column $drain_y
}

# Wire row A
set lo [expr {$ya - 1.15}]
set hi [expr {$ya + 1.15}]
hwire metal1 $ya [expr {$ringl + 0.3}] [sd Minvp 0] 0.15
via1 [sd Minvp 1] $lo
enable_gate Minvp
switched_source Msw2 Msrc2 $ya $hi $col_out
gate_bar Msrc2 top "" [expr {[gate_x Mdiode 1] + 0.23}]
set yg [pad_y Msrc2 top]
via1 [gate_x Mdiode 1] $yg
hwire metal2 $yg [expr {[sd Mdiode 1] - 0.2}] $col_ibias 0.16
via2 $col_ibias $yg
via1 [sd Mdiode 1] $ya
via2 [sd Mdiode 1] [expr {$ya + 0.3}]
vwire metal3 [sd Mdiode 1] [expr {$ya + 0.3}] $yg 0.185
via2 [sd Mdiode 1] $yg
hwire metal2 $lo [sd Mdiode 0] [sd Mswd 0]
strap Mdiode $lo 0 2
via1 [sd Mswd 0] $lo
hwire metal1 $ya [sd Mswd 1] [expr {$ringr - 0.3}] 0.15
set yv [pad_y Mswd bottom]
gate_bar Mswd bottom "" [expr {[sd Mswd 1] + 0.8}]
gate_bar Mswd top
via1 [expr {[sd Mswd 1] + 0.7}] $yv
hwire metal2 $yv [expr {[sd Mswd 1] + 0.7}] $col_vss 0.16
via2 $col_vss $yv

# Wire row B
switched_source Mswt Mtail $yb [expr {$yb - 1.15}] $col_tail
gate_bar Mtail top
set yg [pad_y Mtail top]
set xg [gate_x Mtail [expr {[nf Mtail] - 1}]]
via1 $xg $yg
hwire metal2 $yg $xg $col_ibias 0.16
via2 $col_ibias $yg

# Wire rows C and D: ABBA units of two fingers in row C, BAAB in row D
foreach row {c d} y [list $yc $yd] first {0 1} {
    set name Mpair$row
    set hi [expr {$y + 1.65}]
    set mid [expr {$y - 0.6}]
    set lo [expr {$y - 1.65}]
    for {set unit 0} {$unit < 40} {incr unit} {
        set a [expr {(($unit + $first) % 4) in {0 3}}]
        via1 [sd $name [expr {2 * $unit + 1}]] [expr {$a ? $mid : $lo}]
        foreach f [list [expr {2 * $unit}] [expr {2 * $unit + 1}]] {
            via1 [gate_x $name $f] [pad_y $name [expr {$a ? "top" : "bottom"}]]
        }
    }
    strap $name $hi 0 80
    hwire metal2 $hi [sd $name 0] $col_tail
    via2 $col_tail $hi
    hwire metal2 $mid [sd $name 1] $col_mir 0.18
    via2 $col_mir $mid
    hwire metal2 $lo [sd $name 1] $col_stage1 0.18
    via2 $col_stage1 $lo
    set yt [pad_y $name top]
    hwire metal2 $yt $col_inn [gate_x $name 79] 0.16
    via2 $col_inn $yt
    set yt [pad_y $name bottom]
    hwire metal2 $yt $col_inp [gate_x $name 79] 0.16
    via2 $col_inp $yt
    dummy_block Mpdl$row
    dummy_block Mpdr$row
    hwire metal1 $y [expr {$ringl + 0.3}] [sd Mpdl$row 0] 0.3
    hwire metal1 $y [sd Mpdr$row 2] [expr {$ringr - 0.3}] 0.3
}

# Wire row E: each half's sources to its resistor, the diode half's drains to mir, the output's to stage1
# The drains' metal1 covers the lower part of the 16 um fingers, so their tracks run low; the
# sources' covers the upper part, where the two source tracks run.
set hi [expr {$ye + 3.15}]
set hib [expr {$ye + 5.0}]
set mid [expr {$ye - 5.0}]
set lo [expr {$ye - 6.05}]
strap MmirA $mid 1 13
strap MmirB $lo 1 13
strap MmirA $hi 0 14
strap MmirB $hib 0 14
hwire metal2 $hi [expr {$xra + 2.0}] [sd MmirA 14]
via1 [expr {$xra + 2.0}] $hi
hwire metal2 $hib [expr {$xrb + 2.0}] [sd MmirB 14]
via1 [expr {$xrb + 2.0}] $hib
hwire metal2 $mid [sd MmirA 1] $col_mir 0.18
via2 $col_mir $mid
hwire metal2 $lo [sd MmirB 1] $col_stage1 0.18
via2 $col_stage1 $lo
set half [expr {1 / 2.0 - 0.02}]
gate_bar MmirA top [expr {[gate_x MmirA 0] - $half}] [expr {[gate_x MmirB 13] + $half}]
set yg [pad_y MmirA top]
via1 [gate_x MmirB 13] $yg
hwire metal2 $yg [gate_x MmirB 13] $col_mir 0.16
via2 $col_mir $yg

# Take the resistors' lower ends and the dummies to the vss ring on metal1
hwire metal1 [expr {$yra + 1.0}] [expr {$ringl + 0.3}] [expr {$xra + 3.98}] 0.3
hwire metal1 [expr {$yrb + 1.0}] [expr {$ringl + 0.3}] [expr {$xrb + 3.98}] 0.3
dummy_block Mmdl
dummy_block Mmdr
hwire metal1 [expr {$ye - 7.0}] [expr {$ringl + 0.3}] [sd Mmdl 0] 0.3
hwire metal1 [expr {$ye - 7.0}] [sd Mmdr 2] [expr {$ringr - 0.3}] 0.3

# Wire row F
set hi [expr {$yf + 1.65}]
set lo [expr {$yf - 1.65}]
hwire metal1 $yf [expr {$ringl + 0.3}] [sd Minvn 0] 0.15
set yen [expr {$yf - 0.82}]
via1 [sd Minvn 1] [expr {$yf - 0.6}]
enable_gate Minvn
hwire metal2 $hi [expr {$ringl + 0.3}] [sd Mdrv 22]
via1 [expr {$ringl + 0.3}] $hi
strap Mdrv $hi 0 22
hwire metal2 $lo [sd Mdrv 1] $col_out
strap Mdrv $lo 1 21
via2 $col_out $lo
gate_bar Mdrv top
set yg [pad_y Mdrv top]
via1 [gate_x Mdrv 21] $yg
hwire metal2 $yg [gate_x Mdrv 21] $col_stage1 0.16
via2 $col_stage1 $yg
hwire metal1 $yf [sd Mdrv 22] [sd Moff 0] 0.15
via1 [sd Moff 1] $yf
hwire metal2 $yf [sd Moff 1] $col_stage1 0.16
via2 $col_stage1 $yf
gate_bar Moff bottom
gate_bar Moff top
set yo [pad_y Moff bottom]
via1 [gate_x Moff 0] $yo
hwire metal2 $yo $col_enb [gate_x Moff 0] 0.16
rect metal2 [expr {[sd Minvn 1] - 0.16}] $yo [expr {[sd Minvn 1] + 0.16}] [expr {$yf - 0.6}]
via2 $col_enb $yo

# Wire the Miller capacitor and the nulling device
hwire metal2 $ccy $col_out [expr {$ccx + 11.1}]
via2 $col_out $ccy
via2 [expr {$ccx + 11.1}] $ccy
set xc 81.5
rect metal4 [expr {$xc - 0.7}] [expr {$ccy - 9.5}] [expr {$xc + 0.7}] [expr {$ccy - 12.2}]
via3 $xc [expr {$ccy - 11.8}]
set hi [expr {$yz + 3.5}]
set lo [expr {$yz - 3.5}]
vwire metal3 $xc [expr {$ccy - 11.8}] $hi
hwire metal2 $hi [sd Mzero 1] $xc
via2 $xc $hi
strap Mzero $hi 1 9
hwire metal2 $lo $col_stage1 [sd Mzero 10] 0.18
strap Mzero $lo 0 10
via2 $col_stage1 $lo
gate_bar Mzero top
gate_bar Mzero bottom
set yg [pad_y Mzero top]
via1 [gate_x Mzero 0] $yg
hwire metal2 $yg $col_vss [gate_x Mzero 0] 0.16
via2 $col_vss $yg
set yt [expr {$yz - 6.4}]
via1 [expr {$col_stage1 + 0.6}] $yt
hwire metal2 $yt $col_stage1 [expr {$col_stage1 + 0.6}] 0.18
via2 $col_stage1 $yt

# Wire the bypass: its gate to the ibias column, its strips and well to the PMOS ring's vdd
# vdd leaves the ring's top strip on metal4 and comes down beside the Miller capacitor, with its
# metal3 kept 1.34 um or more from the capacitor's plate.
gate_bar Mbyp top
set yg [pad_y Mbyp top]
set yi -24.6
set xg [gate_x Mbyp 0]
via2 $col_ibias $yi
hwire metal2 $yi $col_ibias $xg 0.15
via1 $xg $yi
vwire metal1 $xg $yg $yi 0.15
set xv 79.0
set xr 70.5
via1 $xr 0.0
via2 $xr 0.0
via3 $xr 0.0
rect metal3 [expr {$xr - 0.25}] -0.25 [expr {$xr + 0.25}] 0.25
hwire metal4 0.0 [expr {$xr - 0.2}] [expr {$xv + 0.3}] 0.3
vwire metal4 $xv 0.0 $by 0.3
via3 $xv $by
via2 $xv $by
rect metal3 [expr {$xv - 0.25}] [expr {$by - 0.25}] [expr {$xv + 0.25}] [expr {$by + 0.25}]
hwire metal2 $by $xv [sd Mbyp 4] 0.15
strap Mbyp $by 0 4 1
vwire metal2 [sd Mbyp 0] -42.0 $by 0.15
via1 [sd Mbyp 0] -42.0

# Join the pair's well ring to the tail column
set yw [lindex $tapt 0]
hwire metal2 $yw [expr {$ringr - 0.3}] $col_tail
via1 [expr {$ringr - 0.3}] $yw
via2 $col_tail $yw

# Join the substrate ring to the vss column
set yp [lindex $tapp 1]
hwire metal2 $yp [expr {$ringr - 0.3}] $col_vss
via1 [expr {$ringr - 0.3}] $yp
via2 $col_vss $yp

# Draw the columns
vwire metal3 $col_enb [expr {$yf - 0.82}] [expr {$ya - 1.15}]
vwire metal3 $col_amp [pad_y Minvn bottom] [pad_y Minvp bottom]
vwire metal3 $col_inn [pad_y Mpaird top] [pad_y Mpairc top]
vwire metal3 $col_inp [pad_y Mpaird bottom] [pad_y Mpairc bottom]
vwire metal3 $col_tail [expr {$yd + 1.65}] [expr {$yb - 1.15}]
vwire metal3 $col_mir [expr {$ye - 5.0}] [expr {$yc - 0.6}]
vwire metal3 $col_stage1 $yf [expr {$yc - 1.65}]
vwire metal3 $col_out [expr {$yf - 1.65}] [expr {$ya + 1.15}]
vwire metal3 $col_ibias $yi [pad_y Msrc2 top]
vwire metal3 $col_vss $yp [pad_y Mswd bottom]

# Label the ports in the subcircuit's order
set ports [list \
    inp metal3 $col_inp [expr {$yc - 5}] \
    inn metal3 $col_inn [expr {$yc - 2}] \
    out metal3 $col_out [expr {$yc}] \
    ibias metal3 $col_ibias [expr {$ya - 2}] \
    amp_en metal3 $col_amp [expr {$yc}] \
    vdd metal1 [expr {$ringl + 0.3}] [expr {$yb - 3}] \
    vss metal1 [expr {$ringl + 0.3}] [expr {$ye}]]
set index 1
foreach {name layer x y} $ports {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
gds write build/gds/ota.gds
quit -noprompt
