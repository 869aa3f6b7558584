# Bias generator layout

drc off
load bias
set cursor 0.0
set pins [dict create]

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Record a pin whose column starts on metal2 at x, y
proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

# Start a group of one device type, with its body column on the left
proc group {type} {
    global cursor grp
    set cursor [expr {$cursor + 2.2}]
    array set grp [list type $type x0 $cursor ybot 0.0 xr $cursor]
}

# Close the group with a tap strip below its deepest diffusion
proc endgroup {} {
    global grp
    set yc [expr {$grp(ybot) - 0.6}]
    set xb [expr {$grp(x0) - 0.6}]
    set xl [expr {$xb - 0.6}]
    set xr $grp(xr)
    if {$grp(type) eq "n"} {
        set tap psd; set contact psc; set net vss
    } else {
        set tap nsd; set contact nsc; set net vdd
        rect nwell [expr {$xl - 0.4}] [expr {$yc - 0.6}] [expr {$xr + 0.9}] 1.0
    }
    rect $tap $grp(x0) [expr {$yc - 0.25}] $xr [expr {$yc + 0.25}]
    rect li $xl [expr {$yc - 0.17}] $xr [expr {$yc + 0.17}]
    rect $contact [expr {$grp(x0) + 0.165}] [expr {$yc - 0.085}] [expr {$xr - 0.165}] [expr {$yc + 0.085}]
    rect m1 [expr {$xl + 0.04}] [expr {$yc - 0.145}] [expr {$xb + 0.16}] [expr {$yc + 0.145}]
    rect mcon [expr {$xl + 0.1}] [expr {$yc - 0.085}] [expr {$xl + 0.27}] [expr {$yc + 0.085}]
    via1 $xb $yc
    pin $net $xb $yc
}

# Place one device of nf fingers with its diffusion top on y = 0 and its gate pads above
# strips names the net of each source-drain strip from the left. gates names one net for every
# finger, joined by a metal1 bar and taken up beside the last strip, or one net per finger, where
# each run of one net gets its own bar, taken up over its middle finger.
proc mos {name type w l nf gates strips} {
    global cursor grp
    if {[llength $strips] != $nf + 1} { error "$name: $nf fingers need [expr {$nf + 1}] strips" }
    set model [dict get {n nfet_01v8 p pfet_01v8} $type]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 0] { dict set p $key $value }
    set pitch [expr {$l + 0.29}]
    set dw [expr {$nf * $pitch + 0.29}]
    set ext [expr {$type eq "p" ? 0.31 : 0.13}]
    set xw [expr {$type eq "p" ? 0.18 : 0.0}]

    # Generate with the diffusion top on y = 0
    box [um [expr {$cursor - $xw}]] [um [expr {-$w - $ext}]] [um [expr {$cursor - $xw}]] [um [expr {-$w - $ext}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select clear

    # Take each strip up to its track
    set x0 [expr {$cursor + 0.145}]
    set i 0
    foreach net $strips {
        set x [expr {$x0 + $i * $pitch}]
        via1 $x -0.16
        pin $net $x -0.16
        incr i
    }

    # Join the gate pads
    if {[llength $gates] == 1} {
        set xg [expr {$x0 + $nf * $pitch + 0.5}]
        rect m1 [expr {$x0 + $pitch / 2 - 0.145}] 0.16 [expr {$xg + 0.16}] 0.435
        via1 $xg 0.2975 1
        pin $gates $xg 0.2975
    } else {
        if {[llength $gates] != $nf} { error "$name: $nf fingers need $nf gates" }
        set f 0
        while {$f < $nf} {
            set net [lindex $gates $f]
            set g $f
            while {$g + 1 < $nf && [lindex $gates [expr {$g + 1}]] eq $net} { incr g }
            set xa [expr {$x0 + ($f + 0.5) * $pitch}]
            set xb [expr {$x0 + ($g + 0.5) * $pitch}]
            rect m1 [expr {$xa - 0.145}] 0.16 [expr {$xb + 0.145}] 0.435
            set xm [expr {$x0 + (($f + $g) / 2 + 0.5) * $pitch}]
            via1 $xm 0.2975 1
            pin $net $xm 0.2975
            set f [expr {$g + 1}]
        }
    }

    if {-$w < $grp(ybot)} { set grp(ybot) [expr {-$w}] }
    set grp(xr) [expr {$cursor + $dw}]
    set cursor [expr {$cursor + $dw + 0.8}]
}

# Place a 1.41 um high-po resistor standing up from the foot of the row, its top head on top
proc res {name l top bottom} {
    global cursor
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    foreach {key value} [list l $l guard 0] { dict set p $key $value }
    set x [expr {$cursor + 0.705}]
    set y -5.0
    box [um $cursor] [um $y] [um $cursor] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$p
    select clear
    set ytop [expr {$y + $l + 4.16 - 1.08}]
    set ybot [expr {$y + 1.08}]
    via1 $x $ytop
    pin $top $x $ytop
    via1 $x $ybot
    set xj [expr {$x + 1.0}]
    rect m2 [expr {$x - 0.1}] [expr {$ybot - 0.1}] [expr {$xj + 0.1}] [expr {$ybot + 0.1}]
    pin $bottom $xj $ybot
    set cursor [expr {$cursor + 1.41 + 1.6}]
}

# Place the core NMOS row: pairs of 4 um fingers sharing their inner source strip, between dummies
# Fingers from the left: B B | O3 O2 | B B | O1 A | A O1 | B B | O2 O3 | B B, with A = Mn1, B = Mn2a-d
# and On = Mon, so every device's two fingers sit mirrored about the row's centre.
group n
mos XMdl n 4 1 2 vss {vss vss vss}
mos XMn2a n 4 1 2 ng {pg ns pg}
mos XMo32 n 4 1 2 ng {ibias_cmp vss ibias_pre}
mos XMn2b n 4 1 2 ng {pg ns pg}
mos XMo11 n 4 1 2 ng {ibias_ota vss ng}
mos XMn11 n 4 1 2 ng {ng vss ibias_ota}
mos XMn2c n 4 1 2 ng {pg ns pg}
mos XMo23 n 4 1 2 ng {ibias_pre vss ibias_cmp}
mos XMn2d n 4 1 2 ng {pg ns pg}
mos XMdr n 4 1 2 vss {vss vss vss}
endgroup

# Place Rs beside the row, ns on its top head
set cursor [expr {$cursor + 1.6}]
res XRs 14.3 ns vss

# Place the start-up, power-down and enable NMOS
group n
mos XMpd1 n 1 0.15 1 enb {vss ng}
mos XMst3 n 2 0.5 1 ng {vss sx}
mos XMst1 n 1 0.5 1 sx {vss pg}
mos XMpd3 n 1 0.15 1 enb {vss sx}
mos XMenn n 0.5 0.15 1 bias_en {vss enb}
endgroup

# Place the PMOS mirror ABBA in one diffusion, a dummy finger at each end, then the other PMOS
group p
mos XMp p 4 1 10 {vdd pg pg pg pg pg pg pg pg vdd} {vdd vdd ng vdd pg vdd pg vdd ng vdd vdd}
mos XMst2 p 0.42 8 1 enb {vdd sx}
mos XMpd2 p 1 0.15 1 bias_en {vdd pg}
mos XMenp p 1 0.15 1 bias_en {vdd enb}
endgroup

# Channel tracks, bottom first: every net has one metal3 track above the row
set tracks {vss vdd ns ng pg sx enb bias_en ibias_ota ibias_pre ibias_cmp}
if {[lsort [dict keys $pins]] ne [lsort $tracks]} {
    error "tracks and pins differ: [lsort [dict keys $pins]]"
}

# Check that no two columns of different nets come closer than 0.44 um while they overlap
set columns {}
set y 1.4
foreach net $tracks {
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend columns [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    }
    set y [expr {$y + 0.7}]
}
check_columns $columns

# Take the block's outline from the devices, with the left edge at x = 0
select top cell
lassign [box values] bx1 by1 bx2 by2
box 0 0 1um 1um
set perum [lindex [box values] 2]
set xleft 0.0
set xright [expr {double($bx2) / $perum}]
select clear

# Draw each track and its columns
# The outputs and bias_en run to the left edge, vdd and vss from edge to edge.
set y 1.4
set ports {bias_en ibias_ota ibias_pre ibias_cmp vdd vss}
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
    if {$net in $ports} { set x1 $xleft }
    if {$net in {vdd vss}} { set x2 $xright }
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box [um $x1] [um [expr {$y - 0.17}]] [um [expr {$x1 + 0.4}]] [um [expr {$y + 0.17}]]
        label $net c metal3
        port make [expr {$index + 1}]
    }
    set y [expr {$y + 0.7}]
}

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/bias.gds
quit -noprompt
