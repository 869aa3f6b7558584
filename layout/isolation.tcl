# Input isolation layout

# Floorplan, left to right: pin on the left edge, the thick-oxide pass and discharge switches inside a
# p+ ring to vss and an n-well ring to vdd, then R_pin's two legs below the 1.8 V clamp and gate logic,
# and top on the right edge. R_pin's 5 mA pulses run on a 3 um metal3 bus along the bottom.
drc off
load isolation -force
units internal
snap internal
set pins [dict create]

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Record a pin of a net on metal2 at x, y; it rises on metal2 to the net's metal3 track
proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

# Closed ring of tap, outer edges x1 y1 x2 y2, sides t wide
proc ring {diff x1 y1 x2 y2 t} {
    tap $diff $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $diff $x1 [expr {$y2 - $t}] $x2 $y2
    tap $diff $x1 $y1 [expr {$x1 + $t}] $y2
    tap $diff [expr {$x2 - $t}] $y1 $x2 $y2
}

# Place a generated device or resistor with its centre at cx, cy, turned by angle
proc place {name type params cx cy {angle 0}} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    if {$angle} { rotate $angle }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    select cell $name
    move to [expr {round($cx * $scale) - ($x2 - $x1) / 2}] [expr {round($cy * $scale) - ($y2 - $y1) / 2}]
    select clear
}

# Thick-oxide switch, fingers 15 um high: source-drain strip k and the gate pads' height
set hv_pitch 0.79
set hv_pad 7.775
proc hv_sd {cx nf k} { return [expr {$cx + ($k - $nf / 2.0) * $::hv_pitch}] }

# ---- Thick-oxide area: rings, switches and their straps ----

# Set the rings' outer edges
# The n-well ring is 1.6 um wide; the p+ ring is 1.2 um inside it (HVI to 1.8 V n-well, hvi.5)
# and 1.3 um from the switches.
set nw_x1 0.4
set nw_x2 22.9
set nw_y1 0.4
set nw_y2 25.92
set pr_x1 3.2
set pr_x2 20.1
set pr_y1 3.2
set pr_y2 23.12

# Place the discharge switch, then the pass switch 2 um to its right, both centred on yd
# The discharge switch's odd strips are pin, its even strips vss; the pass switch's odd strips are pin,
# its even strips top.
set yd 13.16
set xd 7.11
set xp 14.14
place XMdis nfet_g5v0d10v5 {w 15 l 0.5 nf 4 guard 0} $xd $yd
place XMpass nfet_g5v0d10v5 {w 15 l 0.5 nf 8 guard 0} $xp $yd

# Draw the p+ ring to vss and the n-well ring to vdd
ring mvpsubdiff $pr_x1 $pr_y1 $pr_x2 $pr_y2 0.7
rect nwell $nw_x1 $nw_y1 $nw_x2 [expr {$nw_y1 + 1.6}]
rect nwell $nw_x1 [expr {$nw_y2 - 1.6}] $nw_x2 $nw_y2
rect nwell $nw_x1 $nw_y1 [expr {$nw_x1 + 1.6}] $nw_y2
rect nwell [expr {$nw_x2 - 1.6}] $nw_y1 $nw_x2 $nw_y2
ring nsubdiff [expr {$nw_x1 + 0.5}] [expr {$nw_y1 + 0.5}] [expr {$nw_x2 - 0.5}] [expr {$nw_y2 - 0.5}] 0.6

# Mark the whole inside of the p+ ring, ring included, as one thick-oxide (HVI) area
# Magic's own HVI would be an island round each switch and a band round the ring.
property MASKHINTS_HVI "[expr {round(($pr_x1 - 0.185) * 200)}] [expr {round(($pr_y1 - 0.185) * 200)}] [expr {round(($pr_x2 + 0.185) * 200)}] [expr {round(($pr_y2 + 0.185) * 200)}]"

# Strap the switches on metal2 at five heights: pin at yd and 6 um either side, top and vss between
# pin rises on a metal3 column left of the discharge switch, top on one right of the pass switch.
set x_pin 4.6
set x_top 18.5
foreach dy {-6 0 6} {
    set y [expr {$yd + $dy}]
    rect m2 [expr {$x_pin - 0.3}] [expr {$y - 0.2}] [expr {[hv_sd $xp 8 7] + 0.13}] [expr {$y + 0.2}]
    foreach k {1 3} { via1 [hv_sd $xd 4 $k] $y }
    foreach k {1 3 5 7} { via1 [hv_sd $xp 8 $k] $y }
    via2 $x_pin $y
}
foreach dy {-3 3} {
    set y [expr {$yd + $dy}]
    rect m2 [expr {$pr_x1 + 0.2}] [expr {$y - 0.2}] [expr {[hv_sd $xd 4 4] + 0.13}] [expr {$y + 0.2}]
    via1 [expr {$pr_x1 + 0.35}] $y
    foreach k {0 2 4} { via1 [hv_sd $xd 4 $k] $y }
    rect m2 [expr {[hv_sd $xp 8 0] - 0.13}] [expr {$y - 0.2}] [expr {$x_top + 0.3}] [expr {$y + 0.2}]
    foreach k {0 2 4 6 8} { via1 [hv_sd $xp 8 $k] $y }
    via2 $x_top $y
}
rect m3 [expr {$x_pin - 0.3}] 0.4 [expr {$x_pin + 0.3}] [expr {$yd + 6.2}]

# Join each switch's top gate pads with a metal1 bar, and take the gate up on metal2
set yg [expr {$yd + $hv_pad}]
rect m1 [expr {$xd - 1.415}] [expr {$yg - 0.115}] [expr {$xd + 1.415}] [expr {$yg + 0.115}]
rect m1 [expr {$xp - 2.995}] [expr {$yg - 0.115}] [expr {$xp + 2.995}] [expr {$yg + 0.115}]
# The vias sit on a pad between strips, clear of the strips' ends
via1 [expr {$xd + 0.395}] $yg
pin dis [expr {$xd + 0.395}] $yg
via1 [expr {$xp + 0.395}] $yg
pin conn [expr {$xp + 0.395}] $yg

# Take vss and vdd down to the rings
set x_vss [expr {$pr_x2 - 0.35}]
via1 $x_vss 21.0
pin vss $x_vss 21.0
set x_vdd 9.5
via1 $x_vdd [expr {$nw_y2 - 0.8}]
pin vdd $x_vdd [expr {$nw_y2 - 0.8}]

# ---- R_pin: two legs of 5.73 um by 34 um, lying along x below the gate logic ----

# Place the legs; each head's metal1 pad is 2.05 um by 5.69 um, 16.98 um to 19.02 um from the centre
set xr 43.28
set yr {3.465 10.595}
place XRpin1 res_high_po_5p73 {l 34 guard 0} $xr [lindex $yr 0] 90
place XRpin2 res_high_po_5p73 {l 34 guard 0} $xr [lindex $yr 1] 90

# Join the pin heads to the pin bus through via arrays beside them
# Left heads: via1 over the pad, metal2 out to a via2 array on a metal3 bar that joins the bus.
set xh1 [expr {$xr - 19.02}]
set xh2 [expr {$xr - 16.975}]
foreach y $yr {
    rect m2 23.2 [expr {$y - 2.6}] [expr {$xh2 - 0.05}] [expr {$y + 2.6}]
    rect via1 [expr {$xh1 + 0.1}] [expr {$y - 2.5}] [expr {$xh2 - 0.1}] [expr {$y + 2.5}]
    rect via2 23.3 [expr {$y - 2.5}] 23.9 [expr {$y + 2.5}]
}
rect m3 23.2 0.4 24.0 [expr {[lindex $yr 1] + 2.6}]
rect m3 0.0 0.4 24.0 3.4

# Right heads: via1 over the pad onto a metal2 column that rises to the vss track
set xh1 [expr {$xr + 16.975}]
set xh2 [expr {$xr + 19.02}]
foreach y $yr {
    rect via1 [expr {$xh1 + 0.1}] [expr {$y - 2.5}] [expr {$xh2 - 0.1}] [expr {$y + 2.5}]
}
set x_rv [expr {($xh1 + $xh2) / 2}]
rect m2 [expr {$xh1 + 0.05}] [expr {[lindex $yr 0] - 2.6}] [expr {$xh2 - 0.05}] [expr {[lindex $yr 1] + 2.6}]
pin vss $x_rv [expr {[lindex $yr 1] + 2.4}]

# ---- 1.8 V clamp and gate logic: one row of devices under a channel of metal3 tracks ----

# The row's diffusions hang from y_row; pins rise on metal2 to the tracks above
set y_row 20.6
set cursor 23.0

# Start a group of one device type
proc group {type} {
    global cursor grp
    set cursor [expr {$cursor + 2.2}]
    array set grp [list type $type x0 $cursor ybot 0.0 xr $cursor]
}

# Close the group with a tap strip below its deepest diffusion, and the n-well for PMOS
proc endgroup {} {
    global grp y_row
    set yc [expr {$y_row + $grp(ybot) - 0.6}]
    set xb [expr {$grp(x0) - 0.6}]
    set xl [expr {$xb - 0.6}]
    set xr $grp(xr)
    if {$grp(type) eq "n"} {
        set diff psd; set contact psc; set net vss
    } else {
        set diff nsd; set contact nsc; set net vdd
        rect nwell [expr {$xl - 0.4}] [expr {$yc - 0.6}] [expr {$xr + 0.9}] [expr {$y_row + 1.0}]
    }
    rect $diff $grp(x0) [expr {$yc - 0.25}] $xr [expr {$yc + 0.25}]
    rect li $xl [expr {$yc - 0.17}] $xr [expr {$yc + 0.17}]
    rect $contact [expr {$grp(x0) + 0.165}] [expr {$yc - 0.085}] [expr {$xr - 0.165}] [expr {$yc + 0.085}]
    rect m1 [expr {$xl + 0.04}] [expr {$yc - 0.145}] [expr {$xb + 0.16}] [expr {$yc + 0.145}]
    rect mcon [expr {$xl + 0.1}] [expr {$yc - 0.085}] [expr {$xl + 0.27}] [expr {$yc + 0.085}]
    via1 $xb $yc
    pin $net $xb $yc
}

# Place one transistor: gate pads on top joined by a metal1 bar, a pin on each diffusion strip
proc mos {name type w l nf gate strips} {
    global cursor grp y_row
    set model [dict get {n nfet_01v8 p pfet_01v8} $type]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 0] { dict set p $key $value }
    set pitch [expr {$l + 0.29}]
    set dw [expr {$nf * $pitch + 0.29}]
    set ext [expr {$type eq "p" ? 0.31 : 0.13}]
    set xw [expr {$type eq "p" ? 0.18 : 0.0}]

    # Generate with the diffusion top on y_row
    set yb [expr {$y_row - $w - $ext}]
    box [um [expr {$cursor - $xw}]] [um $yb] [um [expr {$cursor - $xw}]] [um $yb]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select clear

    # Take each strip up from just below the diffusion top
    set x0 [expr {$cursor + 0.145}]
    set i 0
    foreach net $strips {
        set x [expr {$x0 + $i * $pitch}]
        via1 $x [expr {$y_row - 0.16}]
        pin $net $x [expr {$y_row - 0.16}]
        incr i
    }

    # Join the gate pads and take them up beside the last strip
    set xlast [expr {$x0 + $nf * $pitch}]
    set xg [expr {$xlast + 0.5}]
    rect m1 [expr {$x0 + $pitch / 2 - 0.145}] [expr {$y_row + 0.16}] [expr {$xg + 0.16}] [expr {$y_row + 0.435}]
    via1 $xg [expr {$y_row + 0.2975}]
    pin $gate $xg [expr {$y_row + 0.2975}]

    if {-$w < $grp(ybot)} { set grp(ybot) [expr {-$w}] }
    set grp(xr) [expr {$cursor + $dw}]
    set cursor [expr {$cursor + $dw + 0.8}]
}

# Clamp, clamp gate inverter and discharge gate NMOS
group n
# The clamp's two 5 um fingers are drawn apart: at l = 0.15 the generator puts every other gate pad
# below the diffusion, where the single gate bar cannot reach it.
mos XMclampa n 5 0.15 1 connb {vss top}
mos XMclampb n 5 0.15 1 connb {top vss}
mos XMinvn n 1 0.15 1 conn {vss connb}
mos XMdn2n n 1 0.15 1 connb {vss dis_mid}
mos XMdn1n n 1 0.15 1 bias_en {dis_mid disb}
mos XMdin n 2 0.15 1 disb {vss dis}
endgroup

# PMOS in their own n-well, 2 um further right
set cursor [expr {$cursor + 2.0}]
group p
mos XMinvp p 2 0.15 1 conn {vdd connb}
mos XMdn1p p 1 0.5 1 bias_en {vdd disb}
mos XMdn2p p 1 0.5 1 connb {disb vdd}
mos XMdip p 4 0.5 1 disb {vdd dis}
endgroup

# ---- Channel: one metal3 track a net, bottom first ----

# top is lowest, so the top column right of the pass switch ends below every other track.
set tracks {top vss vdd conn connb bias_en disb dis_mid dis}
set wide {vss vdd}
set y_track0 [expr {$y_row + 1.4}]
set pitch_track 0.8
set width [expr {$xr + 19.3}]
set x_conn 50.0
set x_bias 51.0

# Check that no two metal2 columns of different nets come closer than 0.44 um while they overlap
set columns {}
set y $y_track0
foreach net $tracks {
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend columns [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    }
    set y [expr {$y + $pitch_track}]
}
check_columns $columns

# Draw each track and its columns; vss and vdd run the full width
set y $y_track0
foreach net $tracks {
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend xs $x
        rect m2 [expr {$x - 0.1}] [expr {min($y0, $y)}] [expr {$x + 0.1}] [expr {max($y0, $y)}]
        via2 $x $y
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    set half 0.17
    switch $net {
        top { set x1 [expr {$x_top - 0.3}]; set x2 $width }
        conn { set x2 [expr {max($x2, $x_conn + 0.4)}] }
        bias_en { set x2 [expr {max($x2, $x_bias + 0.4)}] }
    }
    if {$net in $wide} { set x1 0.0; set x2 $width; set half 0.25 }
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set track($net) $y
    set y [expr {$y + $pitch_track}]
}
set height [expr {$y - $pitch_track + 0.6}]

# Join the top column to its track
rect m3 [expr {$x_top - 0.3}] [expr {$yd - 3.2}] [expr {$x_top + 0.3}] $track(top)

# Take conn and bias_en up to the top edge on metal2
foreach net {conn bias_en} x [list $x_conn $x_bias] {
    via2 $x $track($net)
    rect m2 [expr {$x - 0.14}] $track($net) [expr {$x + 0.14}] $height
}

# ---- Ports, in the subcircuit's order ----
set ports [list \
    pin metal3 0.0 0.4 0.8 3.4 \
    top metal3 [expr {$width - 0.8}] [expr {$track(top) - 0.17}] $width [expr {$track(top) + 0.17}] \
    conn metal2 [expr {$x_conn - 0.14}] [expr {$height - 0.4}] [expr {$x_conn + 0.14}] $height \
    bias_en metal2 [expr {$x_bias - 0.14}] [expr {$height - 0.4}] [expr {$x_bias + 0.14}] $height \
    vdd metal3 0.0 [expr {$track(vdd) - 0.25}] $width [expr {$track(vdd) + 0.25}] \
    vss metal3 0.0 [expr {$track(vss) - 0.25}] $width [expr {$track(vss) + 0.25}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/isolation.gds
quit -noprompt
