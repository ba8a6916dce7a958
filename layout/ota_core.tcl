gds readonly true
foreach block {input_ring folded_cascode cmfb} {
    gds read $::env(ROOT)/build/gds/$block.gds
}
load ota_core -silent
drc off

set wire 0.6
set width 250
set height 170

# block origins: the ring's cn and the fold's cn share a row, and cmfb's cmc
# pad sits straight above the fold's
set fold {100 74.72}
set ring {42.8 67.42}
set cmfb {105.28 110.62}

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc segment {layer x1 y1 x2 y2} {
    global wire
    set half [expr {$wire / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal$low to metal$high
proc stack {low high x y} {
    global wire
    set half [expr {$wire / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        paint_box metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} {
            paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# a path of points, horizontal legs on metal3 and vertical ones on metal4,
# with a via at every bend
proc route {points} {
    set previous {}
    foreach point $points {
        lassign $point x y
        if {$previous ne {}} {
            lassign $previous px py
            set layer [expr {$py == $y ? "metal3" : "metal4"}]
            segment $layer $px $py $x $y
        }
        set previous $point
    }
    foreach point [lrange $points 1 end-1] {
        stack 3 4 {*}$point
    }
}

proc at {origin dx dy} {
    lassign $origin x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc pin {name layer x y} {
    global wire
    set half [expr {$wire / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make
}

# blocks
foreach {block origin} [list input_ring $ring folded_cascode $fold cmfb $cmfb] {
    lassign $origin x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell $block child 0 0 parent ${x}um ${y}um
    identify x[dict get {input_ring ring folded_cascode fold cmfb cmfb} $block]
}

# ring to fold: collectors, emitters and bases
route [list [at $ring 26.7 2.0] [at $fold 0.5 -5.3]]
segment metal2 {*}[at $ring 26.7 5.0] 80 72.42
stack 2 4 80 72.42
segment metal4 80 72.42 80 74.72
stack 3 4 80 74.72
segment metal3 80 74.72 {*}[at $fold 0.5 0.0]
stack 3 4 {*}[at $ring -2.0 30.7]
route [list [at $ring -2.0 30.7] {40.8 104} {95 104} {95 80.02} [at $fold 0.5 5.3]]
stack 3 4 {*}[at $ring 2.0 -30.7]
route [list [at $ring 2.0 -30.7] {44.8 12} {90 12} {90 78.02} [at $fold 0.5 3.3]]
route [list [at $ring -26.7 -2.0] {8 65.42} {8 10} {85 10} {85 71.42} [at $fold 0.5 -3.3]]

# bases out to the core's edge
segment metal3 0.5 65.42 {*}[at $ring -26.7 -2.0]
segment metal4 44.8 0.5 44.8 12
pin bn metal3 0.5 65.42
pin bp metal4 44.8 0.5

# fold to cmfb: the control line
segment metal3 {*}[at $fold 51.98 25.4] {*}[at $cmfb 46.7 0.6]
stack 2 3 {*}[at $cmfb 46.7 0.6]

# avss: a bus along the bottom from the ring, the fold and the cmfb
segment metal2 4 72.42 {*}[at $ring -26.7 5.0]
stack 2 4 4 72.42
route {{4 72.42} {4 4} {238 4}}
stack 3 4 238 4
stack 3 4 {*}[at $fold 113.2 -54.22]
segment metal4 {*}[at $fold 113.2 -54.22] 213.2 4
stack 3 4 213.2 4
segment metal2 {*}[at $cmfb 31.5 0.6] 136.78 105
segment metal2 136.78 105 238 105
stack 2 4 238 105
segment metal4 238 105 238 4
segment metal3 0.5 4 4 4
pin avss metal3 0.5 4

# avdd: the fold's pad to the edge, the cmfb's round the right side
stack 3 4 {*}[at $fold 12.5 -54.22]
segment metal4 {*}[at $fold 12.5 -54.22] 112.5 0.5
segment metal2 {*}[at $cmfb 31.84 52.8] 137.12 167
segment metal2 137.12 167 244 167
stack 2 4 244 167
route {{244 167} {244 8} {112.5 8}}
stack 3 4 112.5 8
pin avdd metal4 112.5 0.5

# bias inputs
stack 3 4 {*}[at $fold 25.92 -54.22]
segment metal4 {*}[at $fold 25.92 -54.22] 125.92 0.5
pin ibias_fc metal4 125.92 0.5
segment metal3 {*}[at $cmfb 22.06 52.8] 127.34 169.5
pin ibias_cm metal3 127.34 169.5

# outputs and folding nodes to the right edge
foreach {net dy} {outp -5.0 fn -3.0 fp 3.0 outn 5.0} {
    lassign [at $fold 115.5 $dy] x y
    segment metal3 $x $y [expr {$width - 0.5}] $y
    pin $net metal3 [expr {$width - 0.5}] $y
}

# sense inputs and the reference to the left edge
foreach {net dy} {sense_p 24.0 vref 22.0 sense_n 20.0} {
    lassign [at $cmfb 0.6 $dy] x y
    segment metal3 0.5 $y $x $y
    pin $net metal3 0.5 $y
}

save ota_core
gds write $::env(GDS_OUT)
quit -noprompt
