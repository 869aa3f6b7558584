# CI/CF capacitor array

# Plan of the 9 x 7 core, top row first: C is a CI unit (bottom plate on top), F a CF unit (on out),
# D a dummy. Five CF units have a common centroid only on a grid that is odd in both directions, so
# CF is a cross on the centre unit. That leaves 58 places for 52 CI units, and the six left over are
# dummies in point-symmetric pairs (the core's corners and the middle of its top and bottom rows),
# which puts the CI centroid on the same centre. A ring of dummies surrounds the core.
set plan {
    {D C C C D C C C D}
    {C C C C C C C C C}
    {C C C C F C C C C}
    {C C C F F F C C C}
    {C C C C F C C C C}
    {C C C C C C C C C}
    {D C C C D C C C D}
}

# Set the unit pitch in um and the array size
# The channel right of each column holds its out and top tracks. Every inn plate faces the top track
# of the channel on its left, and that coupling counts in CI even beside a CF unit, so the tracks hug
# their own column and stay 2.9 um from the next plates. The width also keeps the m3 stubs 1.34 um
# from the next unit's capm (capm.11).
set pitch_x 20.0
set pitch_y 16.0
set columns [llength [lindex $plan 0]]
set rows [llength $plan]
set ring_columns [expr {$columns + 2}]
set ring_rows [expr {$rows + 2}]

# Take the unit's outline, plate and strip edges from the kit's generator, from its lower left corner
set unit_w 15.86
set unit_h 14.4
set plate_x1 14.005
set strip_x1 15.84

# Place the tracks: out next to the column's own bottom-plate strips, top beyond it
set out_x0 16.16
set out_x1 16.66
set top_x0 17.01
set top_x1 17.51

# Read the painting procedures beside this script
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Return a unit's kind in ring coordinates, where the ring is all dummies
proc kind {column row} {
    global plan columns rows
    if {$column == 0 || $row == 0 || $column == $columns + 1 || $row == $rows + 1} {
        return D
    }
    return [lindex [lindex $plan [expr {$rows - $row}]] [expr {$column - 1}]]
}

# Start the top cell
drc off
cellname rename (UNNAMED) cicf

# Place every unit, ring included
for {set row 0} {$row < $ring_rows} {incr row} {
    for {set column 0} {$column < $ring_columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${column}_${row} w 14 l 14
    }
}

# Short each dummy's plates together through its own strip
for {set row 0} {$row < $ring_rows} {incr row} {
    for {set column 0} {$column < $ring_columns} {incr column} {
        if {[kind $column $row] ne "D"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect metal4 [expr {$x + $plate_x1 - 0.5}] [expr {$y + 6.2}] [expr {$x + $strip_x1}] [expr {$y + 8.2}]
    }
}

# Join the dummies into one vss ring with metal3 bridges
proc bridge {column0 row0 column1 row1} {
    global pitch_x pitch_y unit_w unit_h
    set x0 [expr {$column0 * $pitch_x}]
    set y0 [expr {$row0 * $pitch_y}]
    if {$row0 == $row1} {
        rect metal3 [expr {$x0 + $unit_w - 0.5}] [expr {$y0 + 6.2}] [expr {$x0 + $pitch_x + 0.5}] [expr {$y0 + 8.2}]
    } else {
        rect metal3 [expr {$x0 + 4.0}] [expr {$y0 + $unit_h - 0.5}] [expr {$x0 + 10.0}] [expr {$y0 + $pitch_y + 0.5}]
    }
}
for {set column 0} {$column < $ring_columns - 1} {incr column} {
    bridge $column 0 [expr {$column + 1}] 0
    bridge $column [expr {$ring_rows - 1}] [expr {$column + 1}] [expr {$ring_rows - 1}]
}
for {set row 0} {$row < $ring_rows - 1} {incr row} {
    bridge 0 $row 0 [expr {$row + 1}]
    bridge [expr {$ring_columns - 1}] $row [expr {$ring_columns - 1}] [expr {$row + 1}]
}

# Tie the core's own dummies to the nearest ring unit
for {set row 1} {$row <= $rows} {incr row} {
    for {set column 1} {$column <= $columns} {incr column} {
        if {[kind $column $row] ne "D"} continue
        if {$column == 1} {
            bridge 0 $row 1 $row
        } elseif {$column == $columns} {
            bridge $column $row [expr {$column + 1}] $row
        } elseif {$row == 1} {
            bridge $column 0 $column 1
        } else {
            bridge $column $row $column [expr {$row + 1}]
        }
    }
}

# Bring every bottom plate to its track with a metal3 stub and via3
# Each track runs from its highest unit down past the ring; the buses below join them.
set top_bus_y0 -2.6
set top_bus_y1 -1.4
set out_bus_y0 -4.6
set out_bus_y1 -3.4
set top_tracks {}
set out_tracks {}
for {set column 1} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    set top_high -1
    set out_high -1
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        switch [kind $column $row] {
            C {
                rect metal3 [expr {$x + $unit_w - 0.5}] [expr {$y + 6.8}] [expr {$x + $top_x1}] [expr {$y + 7.6}]
                rect via3 [expr {$x + $top_x0 + 0.05}] [expr {$y + 6.8}] [expr {$x + $top_x1 - 0.05}] [expr {$y + 7.6}]
                set top_high [expr {$y + 7.6}]
            }
            F {
                rect metal3 [expr {$x + $unit_w - 0.5}] [expr {$y + 6.8}] [expr {$x + $out_x1}] [expr {$y + 7.6}]
                rect via3 [expr {$x + $out_x0 + 0.05}] [expr {$y + 6.8}] [expr {$x + $out_x1 - 0.05}] [expr {$y + 7.6}]
                set out_high [expr {$y + 7.6}]
            }
        }
    }
    if {$top_high > 0} {
        rect metal4 [expr {$x + $top_x0}] $top_bus_y0 [expr {$x + $top_x1}] $top_high
        rect via3 [expr {$x + $top_x0 + 0.05}] [expr {$top_bus_y0 + 0.2}] [expr {$x + $top_x1 - 0.05}] [expr {$top_bus_y1 - 0.2}]
        lappend top_tracks [expr {$x + $top_x0}] [expr {$x + $top_x1}]
    }
    if {$out_high > 0} {
        rect metal4 [expr {$x + $out_x0}] $out_bus_y0 [expr {$x + $out_x1}] $out_high
        lappend out_tracks [expr {$x + $out_x0}] [expr {$x + $out_x1}]
    }
}

# Join the tracks under the ring: top on metal3, out on metal4 below it
set top_left [tcl::mathfunc::min {*}$top_tracks]
set top_right [tcl::mathfunc::max {*}$top_tracks]
set out_left [tcl::mathfunc::min {*}$out_tracks]
set out_right [tcl::mathfunc::max {*}$out_tracks]
rect metal3 $top_left $top_bus_y0 $top_right $top_bus_y1
rect metal4 $out_left $out_bus_y0 $out_right $out_bus_y1

# Join the inn plates of each column with a metal5 strap, and the straps with a bus over the top ring
# Metal5 keeps inn out of the channels, so it runs beside no track.
set strap_x0 5.7
set strap_x1 8.7
set bus_y [expr {($ring_rows - 1) * $pitch_y}]
for {set column 1} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    set low -1
    for {set row 1} {$row <= $rows} {incr row} {
        if {[kind $column $row] eq "D"} continue
        set y [expr {$row * $pitch_y}]
        rect via4 [expr {$x + 6.0}] [expr {$y + 6.0}] [expr {$x + 8.4}] [expr {$y + 8.4}]
        if {$low < 0} {set low [expr {$y + 5.7}]}
    }
    rect metal5 [expr {$x + $strap_x0}] $low [expr {$x + $strap_x1}] [expr {$bus_y + 8.7}]
}
rect metal5 [expr {$pitch_x + $strap_x0}] [expr {$bus_y + 5.7}] [expr {$columns * $pitch_x + $strap_x1}] [expr {$bus_y + 8.7}]

# Label the ports in the order of the schematic
set middle [expr {($columns + 1) / 2 * $pitch_x}]
box ${top_left}um ${top_bus_y0}um ${top_right}um ${top_bus_y1}um
label top c metal3
port make 1
box [expr {$middle + $strap_x0}]um [expr {$bus_y + 5.7}]um [expr {$middle + $strap_x1}]um [expr {$bus_y + 8.7}]um
label inn c metal5
port make 2
box ${out_left}um ${out_bus_y0}um ${out_right}um ${out_bus_y1}um
label out c metal4
port make 3
box [expr {$unit_w + 0.5}]um 6.2um [expr {$pitch_x - 0.5}]um 8.2um
label vss c metal3
port make 4

# Write the layout
gds write build/gds/cicf.gds
quit -noprompt
