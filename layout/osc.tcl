# Oscillator layout

drc off
load osc
set pins [dict create]

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# List the channel tracks, bottom first: every net has one metal3 track between the rows
set tracks {vss osc_en sm stop run nm a3 b x a a2 cm c1 c2 d bo clk_osc}
set wn 2.0
set wp 4.0
set yn [expr {$wn + 1.2}]
set ytrack0 [expr {$yn + 1.4}]
set ytrack1 [expr {$ytrack0 + 0.7 * ([llength $tracks] - 1)}]

# Put NMOS diffusion tops on y = yn and PMOS diffusion bottoms on y = yp, gate pads facing the channel
# The cell's lower-left corner is on the origin, with 0.4 um of well margin on either side.
set yp [expr {$ytrack1 + 1.0}]
set yvss [expr {$yn - $wn - 0.6}]
set yvdd [expr {$yp + $wp + 0.6}]
set cursor 2.6

# Record a pin whose column starts on metal2 at x, y
proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

# Take a source strip straight to its rail on metal2
proc rail_drop {x y net} {
    global yvss yvdd
    set yr [expr {$net eq "vss" ? $yvss : $yvdd}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $yr)}] [expr {$x + 0.1}] [expr {max($y, $yr)}]
    via1 $x $yr
}

# Place one single-finger transistor with its diffusion's left edge on x
# An NMOS has its diffusion top on y = yn, a PMOS its diffusion bottom on y = yp; strips names the net
# of each source-drain strip from the left, and the gate's via sits beside the last strip.
proc mos {name type w l gate strips x} {
    global yn yp
    set model [dict get {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt} $type]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    set pmos [string match p* $type]
    foreach {key value} [list w $w l $l nf 1 guard 0 topc [expr {!$pmos}] botc $pmos] { dict set p $key $value }
    set pitch [expr {$l + 0.29}]
    if {$pmos} {
        box [um [expr {$x - 0.18}]] [um [expr {$yp - 0.5}]] [um [expr {$x - 0.18}]] [um [expr {$yp - 0.5}]]
        set ys [expr {$yp + 0.16}]
        set yg [expr {$yp - 0.2975}]
        set yb1 [expr {$yp - 0.435}]
        set yb2 [expr {$yp - 0.16}]
    } else {
        box [um $x] [um [expr {$yn - $w - 0.13}]] [um $x] [um [expr {$yn - $w - 0.13}]]
        set ys [expr {$yn - 0.16}]
        set yg [expr {$yn + 0.2975}]
        set yb1 [expr {$yn + 0.16}]
        set yb2 [expr {$yn + 0.435}]
    }
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select clear

    # Take each strip to its rail or its track
    set x0 [expr {$x + 0.145}]
    set i 0
    foreach net $strips {
        set xs [expr {$x0 + $i * $pitch}]
        via1 $xs $ys
        if {$net in {vdd vss}} { rail_drop $xs $ys $net } else { pin $net $xs $ys }
        incr i
    }

    # Join the gate pad to a via beside the last strip
    set xg [expr {$x0 + $pitch + 0.5}]
    rect m1 [expr {$x0 + $pitch / 2 - 0.145}] $yb1 [expr {$xg + 0.16}] $yb2
    via1 $xg $yg 1
    pin $gate $xg $yg
}

# Place an NMOS below and a PMOS above in one slot, their drains and gates in line
# Each is {name type w l gate strips} or empty.
proc slot {n p} {
    global cursor
    set dw 0.0
    foreach d [list $n $p] {
        if {[llength $d]} {
            set dw [expr {max($dw, [lindex $d 3] + 0.58)}]
        }
    }
    foreach d [list $n $p] {
        if {[llength $d]} {
            lassign $d name type w l gate strips
            mos $name $type $w $l $gate $strips [expr {$cursor + $dw - $l - 0.58}]
        }
    }
    set cursor [expr {$cursor + $dw + 0.8}]
}

# Place the stop latch and run
slot {XMsn1 n 0.5 0.15 osc_en {vss stop}} {XMsp1 p 2 0.18 osc_en {sm vdd}}
slot {XMsn2 n 0.5 0.15 b {vss stop}} {XMsp2 p 2 0.18 b {sm stop}}
slot {XMrn n 0.5 0.15 stop {vss run}} {XMrp p 1 0.18 stop {vdd run}}

# Place the NAND of a2 and run
slot {XMnn2 n 2 0.15 run {vss nm}} {XMnp2 p 1 0.18 run {a3 vdd}}
slot {XMnn1 n 2 0.15 a2 {nm a3}} {XMnp1 p 3 0.18 a2 {vdd a3}}

# Place the kick driver
slot {XMkn1 n 2 0.15 a3 {vss b}} {XMkp1 p 4 0.18 a3 {vdd b}}
slot {XMkn2 n 2 0.15 a3 {vss b}} {XMkp2 p 4 0.18 a3 {vdd b}}
slot {} {XMkp3 p 4 0.18 a3 {vdd b}}

# Place the threshold inverter and gain stage
slot {XMtn nl 1 0.15 x {vss a}} {XMtp pl 4 0.35 x {vdd a}}
slot {XMgn n 0.75 0.15 a {vss a2}} {XMgp p 1.5 0.18 a {vdd a2}}

# Place the resistor driver
slot {XMcn1 n 0.5 0.15 a2 {vss c1}} {XMcp2 p 2 0.18 a2 {cm c1}}
slot {XMcn2 n 0.5 0.15 stop {vss c1}} {XMcp1 p 2 0.18 stop {cm vdd}}
slot {XMc2n n 1 0.15 c1 {vss c2}} {XMc2p p 2 0.18 c1 {vdd c2}}
slot {XMdn n 2 0.15 c2 {vss d}} {XMdp1 p 3 0.18 c2 {vdd d}}
slot {} {XMdp2 p 3 0.18 c2 {vdd d}}

# Place the output buffer
slot {XMo1n n 0.6 0.15 b {vss bo}} {XMo1p p 1.5 0.18 b {vdd bo}}
slot {XMo2n n 2 0.15 bo {vss clk_osc}} {XMo2p1 p 2 0.18 bo {vdd clk_osc}}
slot {} {XMo2p2 p 2 0.18 bo {vdd clk_osc}}
set xend [expr {$cursor - 0.8}]

# Draw the timing resistor: twelve 0.6 um segments side by side beyond the rows, joined top and
# bottom in turn
set nres 12
set rpitch 0.83
set xr0 [expr {$xend + 2.6}]
set yr0 [expr {$yvss + 1.0}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {key value} [list l 0.6 nx $nres guard 0] { dict set p $key $value }
box [um $xr0] [um $yr0] [um $xr0] [um $yr0]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XR {*}$p
select cell XR
lassign [box values] rx1 ry1 rx2 ry2
select clear
box 0 0 1um 1um
set perum [lindex [box values] 2]
set xr0 [expr {double($rx1) / $perum + 0.175}]
set yr0 [expr {double($ry1) / $perum}]
set ylo [expr {$yr0 + 1.08}]
set yhi [expr {$yr0 + 3.68}]
for {set i 0} {$i < $nres - 1} {incr i} {
    set xa [expr {$xr0 + $i * $rpitch}]
    set y [expr {$i % 2 ? $ylo : $yhi}]
    rect m1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xa + $rpitch + 0.125}] [expr {$y + 0.15}]
}
via1 $xr0 $ylo
pin d $xr0 $ylo
set xrl [expr {$xr0 + ($nres - 1) * $rpitch}]
set yrl [expr {$nres % 2 ? $yhi : $ylo}]
via1 $xrl $yrl
pin x $xrl $yrl
set width [expr {$xrl + 1.6}]

# Take osc_en and clk_osc to the bottom edge on metal2, beyond the rows
set xen 1.4
set xclk [expr {$xend + 1.2}]
set ybot [expr {$yvss - 0.6}]
pin osc_en $xen $ybot
pin clk_osc $xclk $ybot

# Place the timing capacitors over the channel, two equal units side by side
# Ck is mirrored so that both top plates face the gap between them.
set cw 11.85
set gap 3.6
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 XCk w $cw l $cw
select cell XCk
sideways
lassign [box values] kx1 ky1 kx2 ky2
set ckw [expr {double($kx2 - $kx1) / $perum}]
set ckh [expr {double($ky2 - $ky1) / $perum}]
set xk [expr {$width / 2 - $gap / 2 - $ckw}]
set yk [expr {$ytrack0 - 1.0}]
move to [um $xk] [um $yk]
select clear
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 XCg w $cw l $cw
select cell XCg
move to [um [expr {$width / 2 + $gap / 2}]] [um $yk]
select clear

# Join the top plates on metal5 across the gap and take them down to the x track
set xm [expr {$width / 2}]
set yx [expr {$ytrack0 + 0.7 * [lsearch $tracks x]}]
set ym [expr {$yk + $ckh / 2}]
rect m5 [expr {$xm - $gap / 2 - 1.0}] [expr {$ym - 2.0}] [expr {$xm + $gap / 2 + 1.0}] [expr {$ym + 2.0}]
via4 $xm $ym
rect m4 [expr {$xm - 0.8}] [expr {min($ym, $yx) - 0.2}] [expr {$xm + 0.8}] [expr {max($ym, $yx) + 0.2}]
via3 $xm $yx
dict lappend pins x [list $xm track]

# Take the bottom plates down to their tracks, between each capacitor area and its plate's metal5 strip
set yb [expr {$ytrack0 + 0.7 * [lsearch $tracks b]}]
set xbk [expr {$xk + 2.4}]
via3 $xbk $yb
dict lappend pins b [list $xbk track]
set yv [expr {$ytrack0 + 0.7 * [lsearch $tracks vss]}]
set xvg [expr {$width / 2 + $gap / 2 + $ckw - 2.4}]
via3 $xvg $yv
dict lappend pins vss [list $xvg track]

# Feed the vss track from the bottom rail at the left edge
pin vss 0.9 $yvss
via1 0.9 $yvss

if {[lsort [dict keys $pins]] ne [lsort $tracks]} {
    error "tracks and pins differ: [lsort [dict keys $pins]]"
}

# Check that no two columns of different nets come closer than 0.44 um while they overlap
# The capacitors' vias meet their tracks from above and have no column.
set columns {}
set y $ytrack0
foreach net $tracks {
    foreach p [dict get $pins $net] {
        lassign $p x y0
        if {$y0 eq "track"} continue
        lappend columns [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    }
    set y [expr {$y + 0.7}]
}
check_columns $columns

# Draw each track and its columns
set y $ytrack0
foreach net $tracks {
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend xs $x
        if {$y0 ne "track"} {
            rect m2 [expr {$x - 0.1}] [expr {min($y0, $y)}] [expr {$x + 0.1}] [expr {max($y0, $y)}]
            via2 $x $y
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set y [expr {$y + 0.7}]
}

# Draw the rails: a tap strip beyond each row, with metal1 along the cell's edge over it
foreach {diff cut y dy} [list psd psc $yvss -0.3 nsd nsc $yvdd 0.3] {
    rect $diff 0.4 [expr {$y - 0.25}] [expr {$width - 0.4}] [expr {$y + 0.25}]
    rect li 0.4 [expr {$y - 0.17}] [expr {$width - 0.4}] [expr {$y + 0.17}]
    rect $cut 0.565 [expr {$y - 0.085}] [expr {$width - 0.565}] [expr {$y + 0.085}]
    rect mcon 0.565 [expr {$y - 0.085}] [expr {$width - 0.565}] [expr {$y + 0.085}]
    rect m1 0.4 [expr {min($y - 0.2, $y + 2 * $dy)}] [expr {$width - 0.4}] [expr {max($y + 0.2, $y + 2 * $dy)}]
}
rect nwell 0 [expr {$yp - 0.7}] $width [expr {$yvdd + 0.65}]

# Label the ports
set ports {osc_en clk_osc vdd vss}
foreach {net x} [list osc_en $xen clk_osc $xclk] {
    box [um [expr {$x - 0.1}]] [um $ybot] [um [expr {$x + 0.1}]] [um [expr {$ybot + 0.4}]]
    label $net c metal2
    port make [expr {[lsearch $ports $net] + 1}]
}
box [um 0.4] [um [expr {$yvdd + 0.2}]] [um 1.4] [um [expr {$yvdd + 0.6}]]
label vdd c metal1
port make 3
box [um 0.4] [um [expr {$yvss - 0.6}]] [um 1.4] [um [expr {$yvss - 0.2}]]
label vss c metal1
port make 4

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/osc.gds
quit -noprompt
