# Painting procedures shared by the layout scripts, in um on the 5 nm grid

# Round a length in um to the 5 nm grid
proc um {v} { return "[expr {round($v * 200.0) / 200.0}]um" }

# Paint a rectangle between two corners
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire along x at y, or along y at x
proc hwire {layer y x1 x2 {half 0.3}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 {half 0.3}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Paint a via centred at x, y with its metal pads; a wide via1 is wider than tall, for gate bars
proc via1 {x y {wide 0}} {
    if {$wide} { set hx 0.16; set hy 0.13 } else { set hx 0.13; set hy 0.16 }
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Paint a tap strip of diffusion diff with li and metal1 over it, and contacts along its middle
proc tap {diff x1 y1 x2 y2 {cuts 1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$cuts} { tap_cuts $diff $x1 $y1 $x2 $y2 }
}

# Paint a tap strip's contacts alone
proc tap_cuts {diff x1 y1 x2 y2} {
    rect ${diff}cont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Stop if two metal2 columns of different nets, each {x y1 y2 net}, come closer than 0.44 um
# while they overlap in height
proc check_columns {columns} {
    set columns [lsort -real -index 0 $columns]
    set clashes {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] xa a1 a2 na
        for {set j [expr {$i + 1}]} {$j < [llength $columns]} {incr j} {
            lassign [lindex $columns $j] xb b1 b2 nb
            if {$xb - $xa >= 0.435} break
            if {$na ne $nb && $b1 < $a2 + 0.4 && $a1 < $b2 + 0.4} {
                lappend clashes "$na at $xa and $nb at $xb"
            }
        }
    }
    if {[llength $clashes]} { error "columns collide: [join $clashes {; }]" }
}
