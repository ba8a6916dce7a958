gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load input_ring -silent
drc off

set pitch 10
set wire 0.4
set pad 0.4

# ring plan: name, column, row, side, turn in degrees
set ring {
    N    0  1  A  0
    NE   1  1  A  90
    E    1  0  B  0
    SE   1 -1  B  90
    S    0 -1  A  0
    SW  -1 -1  A  90
    W   -1  0  B  0
    NW  -1  1  B  90
}

# side A collector bus in pitches from its centre, the collector tap of the
# grid's centre; the other three buses are turned or reflected copies
set bus {
    {-0.25 1  1 1}
    {-1 -1  0 -1}
    {-0.25 1  -0.25 -0.5  -0.75 -0.5  -0.75 -1}
    {0 1  0 2.9}
}

# each bus drops to metal2 twice, once to pass under a bus of the other side
# and once where its turned copy has to pass under, so every bus has the same vias
set dips {{-0.6 -0.5} {-0.25 -0.25}}
set dip_length 1.0

# unit wiring in the frame of a unit at 0 degrees, emitter at the origin
set collector_stub {{-2.15 0.98 -0.9 1.28} {-2.15 0.98 -1.85 2.2}}
set base_stub {{0.9 -1.29 2.15 -0.99} {1.85 -2.2 2.15 -0.99}}
set collector_tap {-2 2}
set base_tap {2 -2}
set dummy_ties {{-0.35 -1.26 0.35 1.25} {-5 -0.3 5 0.3}}

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc segment {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layers x y half} {
    foreach layer $layers {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a unit turned 90 degrees is drawn as the mirror of one at 0 degrees about
# the line y = -x, which the cell's own mirror symmetry makes the same device
proc place {x y turn px py} {
    if {$turn == 90} {
        return [list [expr {$x - $py}] [expr {$y - $px}]]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc local_box {layer x y turn rect} {
    lassign $rect x1 y1 x2 y2
    lassign [place $x $y $turn $x1 $y1] ax ay
    lassign [place $x $y $turn $x2 $y2] bx by
    paint_box $layer $ax $ay $bx $by
}

# copies of the bus: 0 side A collector, 1 side B collector (turned 90 degrees
# clockwise about its centre), 2 and 3 the bases (the first two turned 180
# degrees about the grid's centre)
proc bus_point {copy u v} {
    global pitch collector_tap
    lassign $collector_tap cx cy
    if {$copy % 2} {
        lassign [list $v [expr {-$u}]] u v
    }
    set x [expr {$cx + $pitch * $u}]
    set y [expr {$cy + $pitch * $v}]
    if {$copy >= 2} {
        return [list [expr {-$x}] [expr {-$y}]]
    }
    return [list $x $y]
}

proc on_segment {point a b} {
    lassign $point px py
    lassign $a ax ay
    lassign $b bx by
    expr {abs(($bx - $ax) * ($py - $ay) - ($by - $ay) * ($px - $ax)) < 1e-6
          && $px >= min($ax, $bx) - 1e-6 && $px <= max($ax, $bx) + 1e-6
          && $py >= min($ay, $by) - 1e-6 && $py <= max($ay, $by) + 1e-6}
}

proc draw_bus {copy} {
    global bus dips dip_length wire pad
    set drops {}
    foreach dip $dips {
        lappend drops [bus_point $copy {*}$dip]
    }
    foreach path $bus {
        set points {}
        foreach {u v} $path {
            lappend points [bus_point $copy $u $v]
        }
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a ax ay
            lassign $b bx by
            set length [expr {hypot($bx - $ax, $by - $ay)}]
            set dx [expr {($bx - $ax) / $length}]
            set dy [expr {($by - $ay) / $length}]
            set along {}
            foreach drop $drops {
                if {[on_segment $drop $a $b]} {
                    lassign $drop x y
                    lappend along [list [expr {($x - $ax) * $dx + ($y - $ay) * $dy}] $x $y]
                }
            }
            set start $a
            foreach drop [lsort -real -index 0 $along] {
                lassign $drop distance x y
                set x1 [expr {$x - $dx * $dip_length}]
                set y1 [expr {$y - $dy * $dip_length}]
                set x2 [expr {$x + $dx * $dip_length}]
                set y2 [expr {$y + $dy * $dip_length}]
                segment metal3 {*}$start $x1 $y1 $wire
                segment metal2 $x1 $y1 $x2 $y2 $wire
                square {metal2 metal3 via2} $x1 $y1 [expr {$pad / 2}]
                square {metal2 metal3 via2} $x2 $y2 [expr {$pad / 2}]
                set start [list $x2 $y2]
            }
            segment metal3 {*}$start $bx $by $wire
        }
    }
    return [lindex $points end]
}

# units, a checkerboard of turns so that every unit has the same neighbours
set reach 2
set units {}
foreach {name column row side turn} $ring {
    dict set units "$column,$row" [list $name $side $turn]
}
set index 0
for {set row $reach} {$row >= -$reach} {incr row -1} {
    for {set column -$reach} {$column <= $reach} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {[dict exists $units "$column,$row"]} {
            lassign [dict get $units "$column,$row"] name side turn
        } else {
            set name DUM$index
            set turn [expr {($column + $row) % 2 ? 0 : 90}]
            incr index
        }
        box $x $y $x $y
        getcell npn13G2 [expr {$turn == 90 ? 270 : 0}] child 0 0 parent $x $y
        identify Q$name
        if {[string match DUM* $name]} {
            foreach rect $dummy_ties {
                local_box metal1 $x $y $turn $rect
            }
            continue
        }
        foreach stub [list {*}$collector_stub {*}$base_stub] {
            local_box metal1 $x $y $turn $stub
        }
        foreach tap [list $collector_tap $base_tap] {
            lassign [place $x $y $turn {*}$tap] tx ty
            square {metal1 metal2 metal3 via1 via2} $tx $ty [expr {$pad / 2}]
        }
    }
}

# substrate ties in every channel of the grid and around it
set edge [expr {($reach + 0.5) * $pitch}]
for {set line -$edge} {$line <= $edge} {set line [expr {$line + $pitch}]} {
    paint_box psd [expr {$line - 0.3}] [expr {-$edge - 0.3}] [expr {$line + 0.3}] [expr {$edge + 0.3}]
    paint_box psd [expr {-$edge - 0.3}] [expr {$line - 0.3}] [expr {$edge + 0.3}] [expr {$line + 0.3}]
    paint_box psc [expr {$line - 0.15}] [expr {-$edge - 0.15}] [expr {$line + 0.15}] [expr {$edge + 0.15}]
    paint_box psc [expr {-$edge - 0.15}] [expr {$line - 0.15}] [expr {$edge + 0.15}] [expr {$line + 0.15}]
    paint_box metal1 [expr {$line - 0.3}] [expr {-$edge - 0.3}] [expr {$line + 0.3}] [expr {$edge + 0.3}]
    paint_box metal1 [expr {-$edge - 0.3}] [expr {$line - 0.3}] [expr {$edge + 0.3}] [expr {$line + 0.3}]
}

# emitter loop through the eight emitters, fed between NE and E, where every
# side A unit has a side B unit at the same distance along the loop
set loop [list -$pitch $pitch $pitch $pitch $pitch -$pitch -$pitch -$pitch -$pitch $pitch]
for {set k 0} {$k < 8} {incr k 2} {
    segment metal2 {*}[lrange $loop $k [expr {$k + 3}]] 0.8
}

# collector and base buses and their pads
set block_right 0
foreach copy {0 1 2 3} net {cp cn bp bn} {
    lassign [draw_bus $copy] x y
    set lead_start [bus_point $copy {*}[lrange [lindex $bus end] 0 1]]
    lassign $lead_start sx sy
    set outward_x [expr {$x == $sx ? 0 : ($x > $sx ? 1 : -1)}]
    set outward_y [expr {$y == $sy ? 0 : ($y > $sy ? 1 : -1)}]
    set shift [expr {$wire / 2 - 0.5}]
    square metal3 [expr {$x + $outward_x * $shift}] [expr {$y + $outward_y * $shift}] 0.5
    label $net c metal3
    port make
    if {$copy == 1} {
        set block_right [expr {$x + $wire / 2}]
    }
}

set feed [expr {$pitch / 2.0}]
segment metal2 $pitch $feed [expr {$block_right - 0.4}] $feed 0.8
square metal2 [expr {$block_right - 0.5}] $feed 0.5
label e c metal2
port make

segment metal2 [expr {0.4 - $block_right}] $feed -$edge $feed 0.8
square {metal1 metal2 via1} -$edge $feed [expr {$pad / 2}]
square metal2 [expr {-$block_right + 0.5}] $feed 0.5
label avss c metal2
port make

select top cell
puts "input_ring bbox [box values]"
gds write $::env(GDS_OUT)
quit -noprompt
