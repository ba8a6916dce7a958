drc off
load cmfb
box 0 0 0 0

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# metal n and n+1 pads, then the cut
proc via {level x y} {
    rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal[expr {$level + 1}] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# the kit's via1 reads the box in internal units
proc kit_via1 {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    units internal
    sg13g2::via1_draw
    units microns
}

proc vstack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# one generated cell per parameter set, placed by its origin
set cells [dict create]
proc place {name device orient x y args} {
    global cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device prototype {*}$args
        dict set cells $key [instance list celldef prototype]
        select cell prototype
        delete
    }
    getcell [dict get $cells $key] $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_pad {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# floorplan
set quad_x 7.10
set quad_pitch 6.74
set row_top 26.22
set row_bottom 17.70
set tail_y 43.32
set mirror_y 5.25
set mirror_x 33.80
set mirror_pitch 1.68
set field_x 47.60
set field_bottom 2.20
set field_pitch 0.98
set block_right 111.00
set block_top 53.40
set plate_x [expr {$block_right - 25.1}]
set plate_y 26.30

# horizontal tracks on metal3
set track(top,sense_p) 29.82
set track(top,vref) 30.62
set track(top,sense_n) 31.42
set track(top,sb2) 32.22
set track(top,sa2) 33.02
set track(top,sb1) 33.82
set track(top,sa1) 34.62
set track(tail,sb2) 35.42
set track(tail,sa2) 36.22
set track(tail,sb1) 37.02
set track(tail,sa1) 37.82
set track(middle,mir) 23.00
set track(middle,cmc) 20.40
set track(bottom,sense_p) 14.06
set track(bottom,vref) 13.26
set track(bottom,sense_n) 12.46
set track(mirror,mir) 10.66
set track(mirror,cmc) 12.06
set track(field,sa1) 46.20
set track(field,sb1) 47.00
set track(field,sa2) 47.80
set track(field,sb2) 48.60
set head_y [expr {$field_bottom - 0.28}]

# vertical lanes on metal2
set lane(sense_p) 2.00
set lane(vref) 2.80
set lane(sense_n) 3.60
set lane(sa1) 44.30
set lane(sb1) 45.10
set lane(sa2) 45.90
set lane(sb2) 46.70
set lane(mir) 44.30
set lane(cmc) 46.70

# extent of each track, widened as wires join it
proc track_reach {name x} {
    global reach
    if {![info exists reach($name)]} {
        set reach($name) [list $x $x]
    }
    lassign $reach($name) low high
    set reach($name) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# drop from a device pad at (x, y_from) to a track, with the via on the track
proc drop {group net x y_from} {
    global track
    set y $track($group,$net)
    rect metal2 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] $y
    via 2 $x $y
    track_reach $group,$net $x
}

# input quad: each device in two halves on a common centroid, every half in
# its own well, because the well sits on the source
set quad_rows {
    {top 0 {dummy A1 A2 B1 B2 dummy}}
    {bottom 180 {dummy B2 B1 A2 A1 dummy}}
}
array set gate_net {A1 sense_p A2 vref B1 sense_n B2 vref}
array set drain_net {A1 mir A2 cmc B1 mir B2 cmc}
array set source_net {A1 sa1 A2 sa2 B1 sb1 B2 sb2}

foreach row $quad_rows {
    lassign $row side orient devices
    set cy [expr {$side eq "top" ? $row_top : $row_bottom}]
    set s [expr {$side eq "top" ? 1 : -1}]
    for {set column 0} {$column < 6} {incr column} {
        set device [lindex $devices $column]
        set cx [expr {$quad_x + $column * $quad_pitch}]
        place Q${side}$column sg13_hv_pmos $orient $cx $cy w 4 l 2 nf 1 guard 1 viagate 0

        # source on the guard ring
        rect metal1 [expr {$cx + $s * 1.04}] [expr {$cy - 1.90}] [expr {$cx + $s * 1.70}] [expr {$cy + 1.90}]

        if {$device eq "dummy"} {
            rect metal1 [expr {$cx - $s * 1.04}] [expr {$cy - 1.90}] [expr {$cx - $s * 1.70}] [expr {$cy + 1.90}]
            rect metal1 [expr {$cx - 0.98}] [expr {$cy + $s * 2.14}] [expr {$cx + 0.98}] [expr {$cy + $s * 2.60}]
            continue
        }

        # gate up (top row) or down (bottom row), from a via on one gate strip
        kit_via1 [expr {$cx - 0.30}] [expr {min($cy + $s * 2.115, $cy + $s * 2.325)}] \
            [expr {$cx + 0.30}] [expr {max($cy + $s * 2.115, $cy + $s * 2.325)}]
        drop $side $gate_net($device) $cx [expr {$cy + $s * 2.22}]

        # drain into the channel between the rows
        set dx [expr {$cx - $s * 1.19}]
        set y $track(middle,$drain_net($device))
        rect metal2 [expr {$dx - 0.15}] [expr {$cy - $s * 1.90}] [expr {$dx + 0.15}] $y
        via 2 $dx $y
        track_reach middle,$drain_net($device) $dx

        # source out through the gap beside the well, up to the top channel
        set lx [expr {$cx + $s * 2.97}]
        rect metal2 [expr {$cx + $s * 1.09}] [expr {$cy - 0.15}] [expr {$lx + $s * 0.15}] [expr {$cy + 0.15}]
        drop top $source_net($device) $lx [expr {$cy - 0.15}]
    }
}

# quad dummies and their rings on avdd
foreach {x1 x2 ring_x} [list 3.90 4.30 [expr {$quad_x - 1.70}] \
        43.55 43.95 [expr {$quad_x + 5 * $quad_pitch + 1.70}]] {
    rect metal1 $x1 [expr {$row_bottom - 0.2}] $x2 [expr {$tail_y + 0.2}]
    foreach cy [list $row_top $row_bottom] {
        rect metal1 $x1 [expr {$cy - 0.2}] $ring_x [expr {$cy + 0.2}]
    }
}

# tail sources and the master diode, mirrored about the row centre, with
# shared guard rings on avdd
set tail_devices {dummy A1 B1 A2 B2 master master B2 A2 B1 A1 dummy}
array set tail_net {A1 sa1 A2 sa2 B1 sb1 B2 sb2}
set widths {}
foreach device $tail_devices {
    lappend widths [expr {$device eq "master" ? 2.34 : 1.22}]
}
set span -0.30
foreach half $widths {
    set span [expr {$span + 2 * $half - 0.30}]
}
set x [expr {$quad_x + 2.5 * $quad_pitch - $span / 2.0}]
set tail_x {}
for {set index 0} {$index < 12} {incr index} {
    set half [lindex $widths $index]
    if {$index > 0} {
        set x [expr {$x + [lindex $widths [expr {$index - 1}]] + $half - 0.30}]
    } else {
        set x [expr {$x + $half}]
    }
    lappend tail_x $x
}

for {set index 0} {$index < 12} {incr index} {
    set device [lindex $tail_devices $index]
    set x [lindex $tail_x $index]
    if {$device eq "master"} {
        place T$index sg13_hv_pmos 90 $x $tail_y w 3.2 l 8 nf 1 guard 1
        set pad 1.53
        set gate 1.965
    } else {
        place T$index sg13_hv_pmos 90 $x $tail_y w 0.96 l 8 nf 1 guard 1
        set pad 0.41
        set gate 0.805
    }

    # source on the ring
    rect metal1 [expr {$x - $pad}] [expr {$tail_y + 4.04}] [expr {$x + $pad}] [expr {$tail_y + 4.70}]

    switch $device {
        dummy {
            rect metal1 [expr {$x - $gate}] [expr {$tail_y + 3.85}] [expr {$x + $gate}] [expr {$tail_y + 4.70}]
            rect metal1 [expr {$x - $gate}] [expr {$tail_y - 3.85}] [expr {$x + $gate}] [expr {$tail_y - 4.70}]
        }
        master {
            rect metal2 [expr {$x - 1.965}] [expr {$tail_y - 4.29}] [expr {$x + 1.965}] [expr {$tail_y - 3.80}]
        }
        default {
            drop tail $tail_net($device) $x [expr {$tail_y - 4.15}]
        }
    }
}
set first [lindex $tail_x 1]
set last [lindex $tail_x 10]
rect metal2 [expr {$first - 0.845}] [expr {$tail_y - 0.2}] [expr {$last + 0.845}] [expr {$tail_y + 0.2}]

# quad dummies joined to the tail ring
rect metal1 3.90 [expr {$tail_y - 0.2}] [expr {[lindex $tail_x 0] - 1.00}] [expr {$tail_y + 0.2}]
rect metal1 [expr {[lindex $tail_x 11] + 1.00}] [expr {$tail_y - 0.2}] 43.95 [expr {$tail_y + 0.2}]

# error amplifier mirror, each device in two halves on a common centroid
set mirror_devices {dummy diode output output diode dummy}
for {set index 0} {$index < 6} {incr index} {
    set device [lindex $mirror_devices $index]
    set x [expr {$mirror_x + $index * $mirror_pitch}]
    place N$index sg13_hv_nmos 90 $x $mirror_y w 0.5 l 8 nf 1 guard 1
    rect metal1 [expr {$x - 0.18}] [expr {$mirror_y - 4.70}] [expr {$x + 0.18}] [expr {$mirror_y - 4.04}]
    rect metal2 [expr {$x - 0.22}] [expr {$mirror_y - 4.60}] [expr {$x + 0.22}] [expr {$mirror_y - 4.09}]
    switch $device {
        dummy {
            rect metal1 [expr {$x - 0.575}] [expr {$mirror_y + 3.85}] [expr {$x + 0.575}] [expr {$mirror_y + 4.70}]
            rect metal1 [expr {$x - 0.575}] [expr {$mirror_y - 3.85}] [expr {$x + 0.575}] [expr {$mirror_y - 4.70}]
            rect metal2 [expr {$x - 0.22}] [expr {$mirror_y + 4.60}] [expr {$x + 0.22}] [expr {$mirror_y + 4.09}]
        }
        diode {
            rect metal2 [expr {$x - 0.615}] [expr {$mirror_y + 3.80}] [expr {$x + 0.615}] [expr {$mirror_y + 4.29}]
            drop mirror mir $x [expr {$mirror_y + 4.15}]
        }
        output {
            drop mirror cmc $x [expr {$mirror_y + 4.15}]
        }
    }
}
rect metal2 [expr {$mirror_x + $mirror_pitch - 0.615}] [expr {$mirror_y - 0.2}] \
    [expr {$mirror_x + 4 * $mirror_pitch + 0.615}] [expr {$mirror_y + 0.2}]

# resistor field: RZ between two dummies, then RA and RB between two dummies
set strip_x {}
for {set index 0} {$index < 22} {incr index} {
    lappend strip_x [expr {$field_x + 0.25 + $index * $field_pitch}]
}
# the wider step between the two arrays keeps their pSD and SalBlock apart
set second_x [expr {[lindex $strip_x end] + 1.40}]
for {set index 0} {$index < 42} {incr index} {
    lappend strip_x [expr {$second_x + $index * $field_pitch}]
}
proc strip {index} {
    global strip_x
    return [lindex $strip_x $index]
}

place RZ rhigh 0 [expr {([strip 0] + [strip 21]) / 2.0}] [expr {$field_bottom + 21.0}] \
    w 0.5 l 42 nx 22 bar 0 guard 0 vias 0
place RAB rhigh 0 [expr {([strip 22] + [strip 63]) / 2.0}] [expr {$field_bottom + 25.0}] \
    w 0.5 l 50 nx 42 bar 0 guard 0 vias 0

proc head {end length} {
    global field_bottom
    if {$end eq "bottom"} {
        return [expr {$field_bottom - 0.28}]
    }
    return [expr {$field_bottom + $length + 0.28}]
}

proc link {first end length} {
    set y [head $end $length]
    rect metal1 [expr {[strip $first] - 0.23}] [expr {$y - 0.08}] \
        [expr {[strip [expr {$first + 1}]] + 0.23}] [expr {$y + 0.08}]
}

proc head_via {index end length} {
    set x [strip $index]
    set y [head $end $length]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    kit_via1 [expr {$x - 0.18}] [expr {$y - 0.105}] [expr {$x + 0.18}] [expr {$y + 0.105}]
}

# serpentine links: RZ ends on its bottom heads, RA and RB on their top heads
for {set index 1} {$index < 20} {incr index 2} {
    link $index top 42
}
for {set index 2} {$index < 20} {incr index 2} {
    link $index bottom 42
}
foreach first {23 43} {
    for {set index $first} {$index < $first + 19} {incr index 2} {
        link $index bottom 50
    }
    for {set index [expr {$first + 1}]} {$index < $first + 19} {incr index 2} {
        link $index top 50
    }
}

# dummy strips: both heads on avss
rect metal1 30.60 0.40 [expr {$block_right - 0.30}] 1.00
foreach {index length} {0 42 21 42 22 50 63 50} {
    set x [strip $index]
    head_via $index bottom $length
    head_via $index top $length
    rect metal2 [expr {$x - 0.18}] [expr {[head bottom $length] - 0.145}] \
        [expr {$x + 0.18}] [expr {[head top $length] + 0.145}]
    rect metal1 [expr {$x - 0.23}] 0.40 [expr {$x + 0.23}] [head bottom $length]
}

# sources to the ends of RA and RB
foreach net {sa1 sb1 sa2 sb2} index {23 43 42 62} {
    set lx $lane($net)
    set fy $track(field,$net)
    rect metal2 [expr {$lx - 0.15}] $track(top,$net) [expr {$lx + 0.15}] $fy
    foreach group {top tail} {
        via 2 $lx $track($group,$net)
        track_reach $group,$net $lx
    }
    via 2 $lx $fy
    set x [strip $index]
    rect metal3 $lx [expr {$fy - 0.2}] $x [expr {$fy + 0.2}]
    via 2 $x $fy
    head_via $index top 50
    rect metal2 [expr {$x - 0.15}] $fy [expr {$x + 0.15}] [head top 50]
}

# mir and cmc down the right side
foreach net {mir cmc} {
    set lx $lane($net)
    foreach group {middle mirror} {
        via 2 $lx $track($group,$net)
        track_reach $group,$net $lx
    }
}
rect metal2 [expr {$lane(mir) - 0.15}] $track(mirror,mir) [expr {$lane(mir) + 0.15}] $track(middle,mir)
rect metal2 [expr {$lane(cmc) - 0.15}] 0.00 [expr {$lane(cmc) + 0.15}] $track(middle,cmc)

# cmc to the RZ end, on metal3 over the dummy head
via 2 $lane(cmc) $head_y
set x [strip 1]
head_via 1 bottom 42
rect metal3 $lane(cmc) [expr {$head_y - 0.2}] $x [expr {$head_y + 0.2}]
via 2 $x $head_y

# gate lanes on the left, from the bottom channel to the top channel
foreach net {sense_p vref sense_n} {
    set lx $lane($net)
    rect metal2 [expr {$lx - 0.15}] $track(bottom,$net) [expr {$lx + 0.15}] $track(top,$net)
    foreach group {top bottom} {
        via 2 $lx $track($group,$net)
        track_reach $group,$net $lx
    }
}

# tracks
foreach name [array names reach] {
    lassign $reach($name) low high
    set y $track($name)
    rect metal3 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
}

# compensation capacitor over the RA and RB field; its bottom plate is avss.
# The generator stops a side at 30 um, but the kit allows 5625 um2 for one
# device, so the schematic's 49 x 49 um stays one device.
place CC cap_cmim 0 $plate_x $plate_y w 49 l 49 wmax 50 lmax 50
set stack_x [expr {[strip 52] + 0.49}]
vstack 1 5 $stack_x 0.70
rect metal5 [expr {$stack_x - 0.3}] 0.45 [expr {$stack_x + 0.3}] [expr {$plate_y - 24.9}]

# zc: RZ end to the top plate through a metal5 island left of the plate
set x [strip 20]
head_via 20 bottom 42
via 2 $x $head_y
set island_x [expr {$plate_x - 25.1 - 0.6 - 0.8}]
set zc_y 3.02
rect metal3 [expr {$island_x - 0.6}] [expr {$head_y - 0.2}] $x [expr {$head_y + 0.2}]
rect metal3 [expr {$island_x - 0.6}] [expr {$head_y - 0.2}] [expr {$island_x - 0.2}] $zc_y
vstack 3 5 [expr {$island_x - 0.4}] $zc_y
rect metal5 [expr {$island_x - 0.8}] [expr {$zc_y - 0.6}] [expr {$island_x + 0.8}] [expr {$zc_y + 0.6}]
rect metal6 [expr {$island_x - 0.47}] [expr {$zc_y - 0.82}] [expr {$plate_x - 24.3 + 1.0}] [expr {$zc_y + 0.82}]
rect via5 [expr {$island_x + 0.04}] [expr {$zc_y - 0.31}] [expr {$island_x + 0.66}] [expr {$zc_y + 0.31}]

# ports on the block edge
set ibias_x [lindex $tail_x 5]
via 2 $ibias_x $tail_y
rect metal3 [expr {$ibias_x - 0.2}] $tail_y [expr {$ibias_x + 0.2}] $block_top
set avdd_x [lindex $tail_x 8]
rect metal1 [expr {$avdd_x - 0.3}] [expr {$tail_y + 4.60}] [expr {$avdd_x + 0.3}] [expr {$tail_y + 5.20}]
via 1 $avdd_x [expr {$tail_y + 4.95}]
rect metal2 [expr {$avdd_x - 0.2}] [expr {$tail_y + 4.95}] [expr {$avdd_x + 0.2}] $block_top
set avss_x 31.50
via 1 $avss_x 0.70

foreach net {sense_p vref sense_n} y {24.0 22.0 20.0} {
    rect metal3 0.6 [expr {$y - 0.2}] $lane($net) [expr {$y + 0.2}]
    via 2 $lane($net) $y
}

port_pad sense_p metal3 0.0 23.4 1.2 24.6
port_pad sense_n metal3 0.0 19.4 1.2 20.6
port_pad vref metal3 0.0 21.4 1.2 22.6
port_pad cmc metal2 [expr {$lane(cmc) - 0.6}] 0.0 [expr {$lane(cmc) + 0.6}] 1.2
port_pad ibias metal3 [expr {$ibias_x - 0.6}] [expr {$block_top - 1.2}] [expr {$ibias_x + 0.6}] $block_top
port_pad avdd metal2 [expr {$avdd_x - 0.6}] [expr {$block_top - 1.2}] [expr {$avdd_x + 0.6}] $block_top
port_pad avss metal2 [expr {$avss_x - 0.6}] 0.0 [expr {$avss_x + 0.6}] 1.2

select top cell
gds write $::env(GDS_OUT)
quit -noprompt
