gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load ptat_reference -silent
drc off
box 0 0 0 0

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal pads first and the cuts last, so that each cut keeps its enclosure
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y 0.2
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
    }
}

# one generated cell per parameter set, placed by its origin
set cells [dict create]
proc place {name device x y args} {
    global cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device prototype {*}$args
        dict set cells $key [instance list celldef prototype]
        select cell prototype
        delete
    }
    box 0 0 0 0
    getcell [dict get $cells $key] 0 child 0 0 parent [um $x] [um $y]
    identify $name
}

# every net that leaves its channel has a metal5 spine on the left, the ready
# detector's switching nets at one end and the core's nets at the other with
# the quiet supplies and bias lines between them. Drains
# and sources rise on metal3 to metal4 tracks above their row, gates fall on
# metal2 to metal3 tracks below it, and the field under the rows rises on
# metal3 to metal4 tracks in the feeder zone.
set spine_nets {ready readyb o o2 db h u st t avss avdd vref ibias_fc ibias_cm ibias_dac
    xf xm xd ng nc p3 vb c2 e2 pg pc nb p1 p2}
set spine_pitch 0.8
set spine_x0 0.6
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + $index * $spine_pitch}]
    incr index
}
set field_right [expr {$spine_x0 + $index * $spine_pitch + 1.0}]
set track_pitch 0.7

# terminals land on a track of their zone
set landings [dict create]
proc land {zone net x} {
    global landings
    dict lappend landings $zone [list $net $x]
}

# rows of devices by name, w, l, fingers, drain, gate and source. Mirror
# devices keep the finger widths of their references (0.8 um pmos, 1 um
# nmos), because the narrow-width effect of the hv devices sets the ratios.
set rows {
    n2 nmos {
        MUN 0.5 2 1 u st avss
        MHY 0.5 1 1 h readyb avss
        MO2D 1 0.5 1 o2 u avss
        MI1N 1 1 1 readyb o2 avss
        MI2N 2 0.45 1 ready readyb avss
        MOF 1 8 4 xf ng avss
        MN3 1 8 1 ng ng avss
        MOD 1 8 8 xd ng avss
        MOM 1 8 4 xm ng avss
    }
    n1 nmos {
        MN1 2 2 1 nb nb vb
        MN2 2 2 1 pc nb c2
        MN3C 1 2 1 nc nc ng
        MOFC 1 2 4 ibias_fc nc xf
        MOMC 1 2 4 ibias_cm nc xm
        MODC 1 2 8 ibias_dac nc xd
        MB 2 2 1 db vref cs
        MA 2 2 1 o t cs
        MT 0.5 16 1 cs ng avss
        MO2N 0.5 32 1 o2 ng avss
    }
    p2 pmos {
        DC_W 0.8 1 2 avdd avdd avdd
        MP1C_A 0.8 1 10 nb pc p1
        MP2C_A 0.8 1 10 pg pc p2
        MP2C_B 0.8 1 10 pg pc p2
        MP1C_B 0.8 1 10 nb pc p1
        DC_E 0.8 1 2 avdd avdd avdd
        MP3C 0.8 1 2 nc pc p3
        MUP 1 0.5 1 u st avdd
        MINJ 0.5 8 1 nb st avdd
        MPB 1 4 1 db db avdd
        MPA 1 4 1 o db avdd
        MOP 0.5 1 1 o st avdd
        MO2 1 1 1 o2 o avdd
        MI1P 2 0.45 1 readyb o2 avdd
        MI2P 1 1 1 ready readyb avdd
    }
    p1b pmos {
        DM_SW 0.8 4 1 avdd avdd avdd
        MP2_C 0.8 4 5 p2 pg avdd
        MP1_C 0.8 4 5 p1 pg avdd
        MP1_D 0.8 4 5 p1 pg avdd
        MP2_D 0.8 4 5 p2 pg avdd
        DM_SE 0.8 4 1 avdd avdd avdd
        MP3 0.8 4 2 p3 pg avdd
    }
    p1a pmos {
        DM_NW 0.8 4 1 avdd avdd avdd
        MP1_A 0.8 4 5 p1 pg avdd
        MP2_A 0.8 4 5 p2 pg avdd
        MP2_B 0.8 4 5 p2 pg avdd
        MP1_B 0.8 4 5 p1 pg avdd
        DM_NE 0.8 4 1 avdd avdd avdd
        MSEN 0.8 4 4 st pg avdd
    }
}

# from the bottom up, the field of resistors, npn array and capacitors, the
# feeder zone, then each row between its gate zone and its drain zone. The
# zones' heights follow their track counts, so the rows are laid out in x
# first and placed in y once every landing is known.
set gap 0.6
set row_x0 [expr {$field_right + 2.0}]
set row_width 0
foreach {row type devices} $rows {
    set x $row_x0
    set row_devices($row) {}
    set height 0
    foreach {name w l fingers drain gate source} $devices {
        set pitch [expr {$l + 0.38}]
        set half [expr {$fingers * $pitch / 2.0 + 0.59}]
        set cx [expr {$x + $half}]
        lappend row_devices($row) [list $name $w $l $fingers $drain $gate $source $cx]
        set x [expr {$cx + $half + $gap}]
        set height [expr {max($height, $w + 1.34)}]
        for {set k 0} {$k <= $fingers} {incr k} {
            land top_$row [expr {$k % 2 ? $drain : $source}] \
                [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            land bottom_$row $gate [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $pitch}]
        }
    }
    set row_height($row) $height
    set row_end($row) [expr {$x - $gap}]
    set row_width [expr {max($row_width, $x - $row_x0)}]
    # the rings are tied to the rail through a riser left of the row
    set rail [expr {$type eq "pmos" ? "avdd" : "avss"}]
    set row_rail($row) $rail
    land top_$row $rail [expr {$row_x0 - 1.0}]
}

# bottom field: resistor arrays, each with a dummy strip at either end; the
# core's resistors stand apart from the hysteresis node h, which jumps when
# ready switches
set field_y 1.0
set resistors {
    RB rhigh 0.5 16.0 2 pg pc
    RE rppd 1.0 42.6 2 e2 avss
    RST rhigh 0.5 52.6 40 st t
    RTH rhigh 0.5 43.0 38 t h
    RHD rhigh 0.5 52.5 2 h avss
}
set x [expr {$field_right + 2.0}]
set field_top 0
foreach {name device w l count first last} $resistors {
    set pitch [expr {$device eq "rppd" ? 1.48 : 0.98}]
    set nx [expr {$count + 2}]
    set cx [expr {$x + ($nx - 1) * $pitch / 2.0}]
    set cy [expr {$field_y + 0.43 + $l / 2.0}]
    set strip_x {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend strip_x [expr {$x + $i * $pitch}]
    }
    place $name $device $cx $cy w $w l $l nx $nx bar 0 guard 0 vias 0
    set bottom [expr {$cy - $l / 2.0 - 0.28}]
    set top [expr {$cy + $l / 2.0 + 0.28}]
    set pad [expr {$w / 2.0 - 0.02}]

    # serpentine with both ends on the top heads
    for {set i 1} {$i < $count} {incr i} {
        set y [expr {$i % 2 ? $bottom : $top}]
        rect metal1 [expr {[lindex $strip_x $i] - $pad}] [expr {$y - 0.08}] \
            [expr {[lindex $strip_x [expr {$i + 1}]] + $pad}] [expr {$y + 0.08}]
    }

    # ends and dummies rise to the feeder zone
    foreach i [list 1 $count 0 [expr {$nx - 1}]] net [list $first $last avss avss] {
        set sx [lindex $strip_x $i]
        rect metal1 [expr {$sx - $pad}] [expr {$top - 0.15}] [expr {$sx + $pad}] [expr {$top + 0.15}]
        stack $sx $top 1 3
        lappend risers [list $net $sx $top]
    }
    foreach i [list 0 [expr {$nx - 1}]] {
        set sx [lindex $strip_x $i]
        rect metal1 [expr {$sx - $pad}] [expr {$bottom - 0.15}] [expr {$sx + $pad}] [expr {$bottom + 0.15}]
        stack $sx $bottom 1 2
        rect metal2 [expr {$sx - 0.2}] $bottom [expr {$sx + 0.2}] $top
    }
    set x [expr {[lindex $strip_x end] + 2.4}]
    set field_top [expr {max($field_top, $top + 0.2)}]
}

# npn13G2 array: Q1 in the centre, the eight Q2 units round it, all on a
# 10 um pitch with substrate ties in every channel
set npn_pitch 10.0
set npn_x [expr {$x + 15.3}]
set npn_y [expr {$field_y + 15.3}]
set units {
    -1 1 Q2A  0 1 Q2B  1 1 Q2C
    -1 0 Q2D  0 0 Q1   1 0 Q2E
    -1 -1 Q2F  0 -1 Q2G  1 -1 Q2H
}
proc at {dx dy} {
    global npn_x npn_y
    return [list [expr {$npn_x + $dx}] [expr {$npn_y + $dy}]]
}
proc npn_rect {layer x1 y1 x2 y2} {
    global npn_x npn_y
    rect $layer [expr {$npn_x + $x1}] [expr {$npn_y + $y1}] [expr {$npn_x + $x2}] [expr {$npn_y + $y2}]
}
proc npn_stack {x y from to} {
    global npn_x npn_y
    stack [expr {$npn_x + $x}] [expr {$npn_y + $y}] $from $to
}

foreach {column row name} $units {
    set ux [expr {$column * $npn_pitch}]
    set uy [expr {$row * $npn_pitch}]
    lassign [at $ux $uy] px py
    box [um $px] [um $py] [um $px] [um $py]
    getcell npn13G2 0 child 0 0 parent [um $px] [um $py]
    identify $name

    # collector up and left, base down and right, to stacked taps
    npn_rect metal1 [expr {$ux - 2.15}] [expr {$uy + 0.98}] [expr {$ux - 0.9}] [expr {$uy + 1.28}]
    npn_rect metal1 [expr {$ux - 2.15}] [expr {$uy + 0.98}] [expr {$ux - 1.85}] [expr {$uy + 2.2}]
    npn_rect metal1 [expr {$ux + 0.9}] [expr {$uy - 1.29}] [expr {$ux + 2.15}] [expr {$uy - 0.99}]
    npn_rect metal1 [expr {$ux + 1.85}] [expr {$uy - 2.2}] [expr {$ux + 2.15}] [expr {$uy - 0.99}]
    npn_stack [expr {$ux - 2}] [expr {$uy + 2}] 1 3
    npn_stack [expr {$ux + 2}] [expr {$uy - 2}] 1 3
}

# substrate ties
foreach line {-15 -5 5 15} {
    foreach layer {psd metal1} half {0.3 0.3} {
        npn_rect $layer [expr {$line - $half}] -15.3 [expr {$line + $half}] 15.3
        npn_rect $layer -15.3 [expr {$line - $half}] 15.3 [expr {$line + $half}]
    }
    npn_rect psc [expr {$line - 0.15}] -15.15 [expr {$line + 0.15}] 15.15
    npn_rect psc -15.15 [expr {$line - 0.15}] 15.15 [expr {$line + 0.15}]
}

# e2 loop through the eight Q2 emitters, Q1's emitter to the tie at x = 5
npn_rect metal2 -10.4 9.6 10.4 10.4
npn_rect metal2 -10.4 -10.4 10.4 -9.6
npn_rect metal2 -10.4 -10.4 -9.6 10.4
npn_rect metal2 9.6 -10.4 10.4 10.4
npn_rect metal1 0 -0.2 5 0.2

# bases on metal3 rows joined by a metal4 column at x = 12
foreach row {8 -2 -12} {
    npn_rect metal3 -8.2 [expr {$row - 0.2}] 12.2 [expr {$row + 0.2}]
    npn_stack 12 $row 3 4
}
npn_rect metal4 11.8 -12.2 12.2 17.2

# Q2 collectors on metal3 rows joined by metal4 columns at x = -12 and 8,
# Q1's collector down to its base row on metal4
foreach row {12 -8} {
    npn_rect metal3 -12.2 [expr {$row - 0.2}] 8.2 [expr {$row + 0.2}]
}
foreach {x y} {-12 12 -12 2 -12 -8 8 2 8 12} {
    npn_stack $x $y 3 4
}
npn_rect metal4 -12.2 -8.2 -11.8 17.2
npn_rect metal4 7.8 1.8 8.2 12.2
npn_stack -2 -2 3 4
npn_stack -2 2 3 4
npn_rect metal4 -2.2 -2.2 -1.8 2.2

# exits to the feeder zone
npn_stack 12 17 3 4
npn_stack -12 17 3 4
npn_rect metal2 9.8 10 10.2 17
npn_stack 10 17 2 3
npn_stack -5 15 1 3
foreach {net dx dy} {vb 12 17 c2 -12 17 e2 10 17 avss -5 15} {
    lassign [at $dx $dy] rx ry
    lappend risers [list $net $rx $ry]
}
set field_top [expr {max($field_top, $npn_y + 17.2)}]

# capacitors two by two over the npn array, clear of its risers. The upper
# pair sits 2 um to the right, so that the lower pair's risers pass beside
# it. A bottom plate leaves by a metal5 tab on the left, a top plate by a
# TopMetal1 strap to a metal5 island on the right.
set capacitors {
    CPG 7 avdd pg 0
    CU 5 avdd u 0
    CRB 5 avdd readyb 1
    CRDY 5 ready avss 1
}
set x [expr {$npn_x - 14.3}]
set level_y(0) [expr {$npn_y + 17.2 + 1.6}]
set level_y(1) [expr {$level_y(0) + 8.2 + 1.6}]
set column 0
foreach {name size top bottom level} $capacitors {
    set half [expr {$size / 2.0 + 0.6}]
    if {$level == 0} {
        set cx [expr {$x + 1.2 + $half}]
        set lower_x($column) $cx
    } else {
        set cx [expr {$lower_x($column) + 2.0}]
    }
    set cy [expr {$level_y($level) + $half}]
    place $name cap_cmim $cx $cy w $size l $size

    set tab_x [expr {$cx - $half - 0.6}]
    rect metal5 $tab_x [expr {$cy - 0.4}] [expr {$cx - $half + 0.1}] [expr {$cy + 0.4}]
    stack $tab_x $cy 3 5

    set island_x [expr {$cx + $half + 1.6}]
    rect metal6 [expr {$cx + $size / 2.0 - 1.0}] [expr {$cy - 0.82}] [expr {$island_x + 0.7}] [expr {$cy + 0.82}]
    rect metal5 [expr {$island_x - 0.8}] [expr {$cy - 0.6}] [expr {$island_x + 0.8}] [expr {$cy + 0.6}]
    rect via5 [expr {$island_x - 0.31}] [expr {$cy - 0.31}] [expr {$island_x + 0.31}] [expr {$cy + 0.31}]
    stack $island_x $cy 3 5

    lappend risers [list $bottom $tab_x $cy] [list $top $island_x $cy]
    set x [expr {max($x, $island_x + 1.4)}]
    set column [expr {1 - $column}]
    set field_top [expr {max($field_top, $cy + $half)}]
}

foreach riser $risers {
    land feeder {*}[lrange $riser 0 1]
}

# track positions, one per net and zone. Tracks run from the spines to
# their devices, so in every zone the nets that switch with ready come
# first, the core's last, and the supplies and bias lines between them.
set track_nets {ready readyb o o2 db h cs u st t avss avdd vref ibias_fc ibias_cm ibias_dac
    xf xm xd ng nc p3 e2 c2 vb pc pg nb p1 p2}
proc track_order {a b} {
    global track_nets
    return [expr {[lsearch -exact $track_nets $a] - [lsearch -exact $track_nets $b]}]
}

proc zone_tracks {zone base} {
    global landings track track_pitch
    set nets {}
    foreach item [dict get $landings $zone] {
        set net [lindex $item 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort -command track_order $nets]
    set y [expr {$base + 0.6}]
    foreach net $nets {
        set track($zone,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y + 0.3}]
}

set y [zone_tracks feeder [expr {$field_top + 1.0}]]
foreach {row type devices} $rows {
    set y [zone_tracks bottom_$row [expr {$y + 0.4}]]
    set row_y($row) [expr {$y + 0.6}]
    set y [zone_tracks top_$row [expr {$row_y($row) + $row_height($row) + 0.6}]]
}
set block_top [expr {$y + 1.0}]

# feeder risers
foreach riser $risers {
    lassign $riser net rx ry
    set ty $track(feeder,$net)
    rect metal3 [expr {$rx - 0.15}] $ry [expr {$rx + 0.15}] $ty
    stack $rx $ty 3 4
}

# devices, their strips and risers
foreach {row type devices} $rows {
    set base $row_y($row)
    foreach device $row_devices($row) {
        lassign $device name w l fingers drain gate source cx
        set cy [expr {$base + $w / 2.0 + 0.67}]
        place $name sg13_hv_$type $cx $cy w $w l $l nf $fingers guard 1
        set pitch [expr {$l + 0.38}]
        set edge [expr {$fingers * $pitch / 2.0}]
        set top_strip [expr {$cy + $w / 2.0 - 0.03}]
        set bottom_strip [expr {$cy - $w / 2.0 + 0.03}]

        # end strips widened outward for metal2 area
        rect metal2 [expr {$cx - $edge - 0.3}] $bottom_strip [expr {$cx - $edge + 0.1}] $top_strip
        rect metal2 [expr {$cx + $edge - 0.1}] $bottom_strip [expr {$cx + $edge + 0.3}] $top_strip

        # drains and sources up on metal3
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $drain : $source}]
            set vy [expr {$top_strip - 0.15}]
            square via2 $sx $vy 0.1
            set ty $track(top_$row,$net)
            rect metal3 [expr {$sx - 0.15}] [expr {$vy - 0.15}] [expr {$sx + 0.15}] $ty
            stack $sx $ty 3 4
        }

        # gates down on metal2; the upper pad of a short gate is lengthened
        # for metal2 area
        set plate [expr {$l / 2.0 - 0.11}]
        set gx [expr {min(0.15, $plate)}]
        set ty $track(bottom_$row,$gate)
        for {set k 0} {$k < $fingers} {incr k} {
            set fx [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $pitch}]
            rect metal2 [expr {$fx - $gx}] $ty [expr {$fx + $gx}] [expr {$cy - $w / 2.0 - 0.2}]
            stack $fx $ty 2 3
            if {$l < 1} {
                rect metal2 [expr {$fx - $plate}] [expr {$cy + $w / 2.0 + 0.075}] \
                    [expr {$fx + $plate}] [expr {$cy + $w / 2.0 + 0.8}]
            }
        }
    }

    # ring rail along the row's lower ring edge, out to its riser
    set rail $row_rail($row)
    set rx [expr {$row_x0 - 1.0}]
    rect metal1 $rx $base $row_end($row) [expr {$base + 0.16}]
    stack $rx [expr {$base + 0.08}] 1 3
    set ty $track(top_$row,$rail)
    rect metal3 [expr {$rx - 0.15}] $base [expr {$rx + 0.15}] $ty
    stack $rx $ty 3 4
}

# tracks, reaching the spine of their net where it has one
foreach zone [dict keys $landings] {
    set layer [string match bottom_* $zone]
    set reach [dict create]
    foreach item [dict get $landings $zone] {
        lassign $item net lx
        if {![dict exists $reach $net]} {
            dict set reach $net [list $lx $lx]
            if {[info exists spine($net)]} {
                dict set reach $net [list $spine($net) $lx]
            }
        }
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $lx)}] [expr {max($high, $lx)}]]
    }
    dict for {net span} $reach {
        lassign $span low high
        set ty $track($zone,$net)
        rect [expr {$layer ? "metal3" : "metal4"}] [expr {$low - 0.2}] [expr {$ty - 0.15}] \
            [expr {$high + 0.2}] [expr {$ty + 0.15}]
        if {[info exists spine($net)]} {
            stack $spine($net) $ty [expr {$layer ? 3 : 4}] 5
            lappend spine_reach($net) $ty
        }
    }
}

# spines, each from its lowest track to the block top, where ports and
# probed nets are labelled
set ports {avdd avss vref ibias_fc ibias_cm ibias_dac ready}
foreach net $spine_nets {
    set sx $spine($net)
    set low [tcl::mathfunc::min {*}$spine_reach($net)]
    rect metal5 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] $block_top
    box [um [expr {$sx - 0.2}]] [um [expr {$block_top - 1.0}]] [um [expr {$sx + 0.2}]] [um $block_top]
    if {$net in $ports || $net in {vb c2 e2 st nb}} {
        label $net c metal5
        if {$net in $ports} {
            port make
        }
    }
}

select top cell
puts "ptat_reference bbox [box values]"
gds write $::env(GDS_OUT)
quit -noprompt
