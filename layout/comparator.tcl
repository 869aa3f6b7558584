# Comparator layout

drc off
load comparator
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

# Place one transistor: gate pads on top joined by a metal1 bar, a column on each diffusion strip
# The gate column goes up beside the last strip, or beside the first with side l, for mirrored halves.
set lastside r
proc mos {name type w l nf gate strips {side r}} {
    global cursor grp lastside
    set model [dict get {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt} $type]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 1 botc 0] { dict set p $key $value }
    set pitch [expr {$l + 0.29}]
    set dw [expr {$nf * $pitch + 0.29}]
    set ext [expr {[string match p* $type] ? 0.31 : 0.13}]
    set xw [expr {[string match p* $type] ? 0.18 : 0.0}]

    # Leave room for a gate column on the left, unless the device before also has one there
    if {$side eq "l" && ($lastside ne "l" || $cursor == $grp(x0))} {
        set cursor [expr {$cursor + 0.6}]
    }
    set lastside $side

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

    # Join the gate pads and take them up beside the last strip, or the first
    set xlast [expr {$x0 + $nf * $pitch}]
    if {$side eq "l"} {
        set xg [expr {$x0 - 0.5}]
        rect m1 [expr {$xg - 0.16}] 0.16 [expr {$xlast - $pitch / 2 + 0.145}] 0.435
    } else {
        set xg [expr {$xlast + 0.5}]
        rect m1 [expr {$x0 + $pitch / 2 - 0.145}] 0.16 [expr {$xg + 0.16}] 0.435
    }
    via1 $xg 0.2975 1
    pin $gate $xg 0.2975

    if {-$w < $grp(ybot)} { set grp(ybot) [expr {-$w}] }
    set grp(xr) [expr {$cursor + $dw}]
    set cursor [expr {$cursor + $dw + 0.8}]
}

# Place a MIM unit of w by l um, its top edge on y = -2.8, with both plates brought up on metal4 to a via stack
proc mim {name top bottom {w 2} {l 2}} {
    global cursor
    set x $cursor
    set y [expr {-2.8 - $l - 0.4}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select clear

    # Keep the via stacks 1.2 um clear of the bottom plate
    foreach {net xs y1} [list $top [expr {$x + 1.2}] -3.4 $bottom [expr {$x + $w + 1.6}] -3.0] {
        rect m4 [expr {$xs - 0.2}] $y1 [expr {$xs + 0.2}] -1.0
        via3 $xs -1.2
        rect m3 [expr {$xs - 0.19}] -1.2 [expr {$xs + 0.19}] -0.6
        via2 $xs -0.6
        pin $net $xs -0.6
    }
    set cursor [expr {$x + $w + 3.0}]
}

# Place a high-resistance poly resistor standing up through the channel
proc res {name l top bottom side} {
    global cursor
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    foreach {key value} [list l $l guard 0] { dict set p $key $value }
    set x [expr {$cursor + 0.175}]
    set y -3.0
    box [um $cursor] [um $y] [um $cursor] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    select clear
    set ytop [expr {$y + $l + 4.16 - 1.08}]
    set ybot [expr {$y + 1.08}]
    via1 $x $ytop
    pin $top $x $ytop
    via1 $x $ybot
    set xj [expr {$x + $side * 0.8}]
    rect m2 [expr {min($x, $xj) - 0.1}] [expr {$ybot - 0.1}] [expr {max($x, $xj) + 0.1}] [expr {$ybot + 0.1}]
    pin $bottom $xj $ybot
    set cursor [expr {$cursor + 2.0}]
}

# Packet capacitors side by side, the small ones on injtop first
set cursor 0.0
mim XCup injtop upmid
mim XCdn injtop dnmid
mim XCup2 upmid upbot 10 4
mim XCdn2 dnmid dnbot 10 4

# Park of the down packet's middle node, beside the capacitors to keep its track short
group p
mos XMdnpk p 0.42 0.25 1 dnpark {dnmid vdd}
endgroup

# Injector and preset switches, then the phases and packet drivers
# injtop's columns stand between vp and inn, away from both phases' gate columns: ph1's column beside
# injtop took charge out of inn on every cycle, and the up packets read 13 % below the down ones.
# The phase and driver devices sit between the injector and the latch, each NMOS facing its PMOS
# across the group boundary, so every fast net runs a few um.
# clk's columns keep away from the stacks' middle nodes: a middle node floats while q is low, and
# clk kicking it below vss drew about 1 fC a cycle from vdd through the device above at ff 85 C.
group n
mos XMupk n 0.42 0.15 1 ph1 {upmid vss}
mos XMpark nl 0.42 0.15 1 ph1 {vp injtop} l
mos XMinj nl 0.42 0.15 1 ph2 {injtop inn}
mos XMpin nl 1 0.15 1 holdbuf {inn vp}
mos XMpon nl 2 0.15 1 holdbuf {vref out}
mos XMp1an n 1 0.15 1 clk {vss p1mid} l
mos XMp1bn n 1 0.15 1 q {p1mid ph1}
mos XMp1cn n 0.42 0.15 1 ph2 {ph1 vss}
mos XMg2n n 0.84 0.15 1 clk {vss gmid} l
mos XMg1n n 0.84 0.15 1 q {gmid gclkb}
mos XMp2bn n 1 0.15 1 gclkb {ph2 vss}
mos XMp2an n 0.42 0.15 1 ph1 {vss ph2}
mos XMckn n 1.5 0.15 1 ph1 {ck vss}
mos XMdq2n n 0.42 0.15 1 dnbot {vss dqmid}
mos XMdq1n n 0.42 0.15 1 ph1 {dqmid dnpark}
mos XMdn2n n 1 0.15 1 sa_o1b {vss dnbot}
mos XMdn1n n 0.84 0.15 1 sa_o1 {sa_o1b vss}
mos XMup1n n 0.84 0.15 1 sa_o2 {vss upbot}
endgroup

group p
mos XMup1p p 2 0.25 1 sa_o2 {upbot vdd}
mos XMdn1p p 2 0.25 1 sa_o1 {vdd sa_o1b}
mos XMdn2p p 2 0.25 1 sa_o1b {dnbot vdd}
mos XMdq2p p 1 0.25 1 dnbot {vdd dnpark}
mos XMdq1p p 1 0.25 1 ph1 {dnpark vdd}
mos XMckp p 3 0.25 1 ph1 {vdd ck}
mos XMp2bp p 3 0.25 1 ph1 {ph2 p2pm}
mos XMp2ap p 3 0.25 1 gclkb {p2pm vdd}
mos XMg2p p 1 0.25 1 q {vdd gclkb}
mos XMg1p p 2 0.25 1 clk {gclkb vdd}
mos XMp1cp p 3 0.25 1 ph2 {ph1 p1pm}
mos XMp1bp p 3 0.25 1 q {p1pm vdd}
mos XMp1ap p 3 0.25 1 clk {vdd p1pm}
mos XMpop pl 2 0.35 1 holdb {vref out}

# Latch, each half the mirror image of the other, so its two outputs see the same wiring
mos XMsr3 p 0.5 0.15 1 ck {vdd sa_d1} l
mos XMsr1 p 1 0.15 1 ck {vdd sa_o1} l
mos XMsp1 pl 2 0.35 1 sa_o2 {vdd sa_o1} l
mos XMsp2 pl 2 0.35 1 sa_o1 {sa_o2 vdd}
mos XMsr2 p 1 0.15 1 ck {sa_o2 vdd}
mos XMsr4 p 0.5 0.15 1 ck {sa_d2 vdd}
endgroup

group n
mos XMst1 n 2 0.15 1 ck {vss sa_tail} l
mos XMsa1 n 4 0.5 1 pa_out {sa_tail sa_d1} l
mos XMsn1 nl 2 0.3 1 sa_o2 {sa_d1 sa_o1} l
mos XMsn2 nl 2 0.3 1 sa_o1 {sa_o2 sa_d2}
mos XMsa2 n 4 0.5 1 pa_ref {sa_d2 sa_tail}
mos XMst2 n 2 0.15 1 ck {sa_tail vss}
endgroup

# Preamplifier pair in ABBA order between dummies, with its tail and bias mirror
group n
mos XMt1 n 4 0.5 1 nbias {vss tail}
mos XMdum1 n 6 1 1 vss {vss vss}
mos XMpa1 n 6 1 2 out {tail pa_out tail}
mos XMpb1 n 6 1 2 vref {tail pa_ref tail}
mos XMpb2 n 6 1 2 vref {tail pa_ref tail}
mos XMpa2 n 6 1 2 out {tail pa_out tail}
mos XMdum2 n 6 1 1 vss {vss vss}
mos XMt2 n 4 0.5 1 nbias {tail vss}
mos XMbn n 4 0.5 1 nbias {vss nbias}
mos XMbnoff n 0.42 0.15 1 enb {vss nbias}
mos XMbsw n 2 0.15 1 en {ibias pbias}
endgroup

group p
mos XMbdio pl 2 1 1 pbias {vdd pbias}
mos XMbp pl 2 1 1 pbias {vdd nbias}
mos XMboff p 0.42 0.25 1 en {vdd pbias}
endgroup

# Load resistors, side by side
set cursor [expr {$cursor + 2.4}]
res XRla 38.645 vdd pa_out -1
res XRlb 38.645 vdd pa_ref 1

# Buffers and clock gate latch
# hold's buffer first, so the preamplifier's outputs face no net that moves with cal
group n
mos XMhold1n n 0.42 0.15 1 hold {vss holdb}
mos XMhold2n n 0.42 0.15 1 holdb {vss holdbuf}
mos XMcal1n n 0.42 0.15 1 cal {vss calb}
mos XMcal2n n 0.42 0.15 1 calb {vss calbuf}
mos XMe1n n 0.42 0.15 1 calbuf {vss enb}
mos XMe2n n 0.42 0.15 1 q {vss enb}
mos XMe3n n 0.42 0.15 1 enb {vss en}
mos XMlo1n n 0.42 0.15 1 clk {vss latchen}
mos XMlo2n n 0.42 0.15 1 enb {vss latchen}
mos XMlo3n n 0.42 0.15 1 latchen {vss latchenb}
mos XMcal3n n 0.42 0.15 1 calbuf {vss cald}
mos XMlin n 0.42 0.15 1 latchen {cald x}
mos XMlq1n n 0.42 0.15 1 x {vss q}
mos XMlq2n n 0.42 0.15 1 q {vss xfb}
mos XMlfn n 0.42 0.15 1 latchenb {xfb x}
endgroup

group p
mos XMlfp p 1 0.25 1 latchen {xfb x}
mos XMlclr p 0.42 0.25 1 holdb {vdd x}
mos XMlq2p p 1 0.25 1 q {vdd xfb}
mos XMlq1p p 1 0.25 1 x {vdd q}
mos XMlip p 1 0.25 1 latchenb {cald x}
mos XMcal3p p 1 0.25 1 calbuf {vdd cald}
mos XMlo3p p 1 0.25 1 latchen {vdd latchenb}
mos XMlo2p p 2 0.25 1 clk {lomid latchen}
mos XMlo1p p 2 0.25 1 enb {vdd lomid}
mos XMe3p p 1 0.25 1 enb {vdd en}
mos XMe2p p 2 0.25 1 q {emid enb}
mos XMe1p p 2 0.25 1 calbuf {vdd emid}
mos XMcal2p p 1 0.25 1 calb {vdd calbuf}
mos XMcal1p p 1 0.25 1 cal {vdd calb}
mos XMhold2p p 1 0.25 1 holdb {vdd holdbuf}
mos XMhold1p p 1 0.25 1 hold {vdd holdb}
endgroup

# Channel tracks, bottom first
# Every net has one metal3 track above the row, and every pin rises to it on metal2. The ports keep
# their rows, where the macro reaches them, and the fast nets take the low rows, for short columns.
# The latch's nets lie in mirrored rows about dnmid, which runs only over the capacitors: vref and
# out below face q and holdbuf above, both steady while the latch works, so each side of the latch
# sees the same neighbours. pa_out and pa_ref lie between ibias and en, steady while the latch
# decides, which also shield them from cal: with cal two rows above pa_ref, cal falling just after a
# rising edge moved pa_ref by up to 80 mV and turned the last decision round.
set tracks {vss vdd inn injtop vp ph1 ph2 out vref sa_d1 sa_o1 dnmid sa_o2 sa_d2 q holdbuf gclkb
    gmid upmid ck upbot sa_tail dnbot p1mid p2pm ibias pa_out pa_ref en sa_o1b cal dnpark p1pm hold
    dqmid tail nbias pbias enb holdb calb calbuf clk x xfb cald latchen latchenb emid lomid}
if {[lsort [dict keys $pins]] ne [lsort $tracks]} {
    error "tracks and pins differ: [lsort [dict keys $pins]]"
}

# Points where the macro reaches a port's track, and ends of two steady tracks
# ibias and en also run as far left as cal, so pa_out and pa_ref, between them, see the same wiring.
set reach {vss {38.0 41.5} vdd {38.0 41.5} inn 46.2 vp 44.2 out 196.3 vref 192.7 ibias {102.6 204.7}
    cal 102.6 hold 105.9 clk 128.7 en 102.6}

# Mirrored nets: each column of one rises as high as its partner's track, and both tracks span the
# same length, so the two nets of a pair carry the same wiring; for the middle nodes this keeps the
# up and down packets equal
set partner [dict create sa_o1 sa_o2 sa_o2 sa_o1 sa_d1 sa_d2 sa_d2 sa_d1 pa_out pa_ref pa_ref pa_out \
    upmid dnmid dnmid upmid]
set y 1.4
foreach net $tracks {
    dict set rowy $net $y
    set y [expr {$y + 0.7}]
}
foreach net $tracks {
    set y [dict get $rowy $net]
    set ytop $y
    set xs {}
    foreach p [dict get $pins $net] { lappend xs [lindex $p 0] }
    if {[dict exists $partner $net]} {
        set other [dict get $partner $net]
        set ytop [expr {max($y, [dict get $rowy $other])}]
        foreach p [dict get $pins $other] { lappend xs [lindex $p 0] }
    }
    if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
    dict set top $net $ytop
    dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
}

# Check that no two columns of different nets come closer than 0.44 um while they overlap
set columns {}
foreach net $tracks {
    set y [dict get $top $net]
    foreach p [dict get $pins $net] {
        lassign $p x y0
        lappend columns [list $x [expr {min($y0, $y)}] [expr {max($y0, $y)}] $net]
    }
}
check_columns $columns

# Draw each track and its columns
set ports {out vref inn vp clk cal hold ibias vdd vss}
foreach net $tracks {
    set y [dict get $rowy $net]
    set ytop [dict get $top $net]
    foreach p [dict get $pins $net] {
        lassign $p x y0
        rect m2 [expr {$x - 0.1}] [expr {min($y0, $ytop)}] [expr {$x + 0.1}] [expr {max($y0, $ytop)}]
        via2 $x $y
    }
    lassign [dict get $span $net] x1 x2
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box [um $x1] [um [expr {$y - 0.17}]] [um [expr {$x1 + 0.4}]] [um [expr {$y + 0.17}]]
        label $net c metal3
        port make [expr {$index + 1}]
    }
}

# Write the GDS
select top cell
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
