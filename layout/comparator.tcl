drc off
load comparator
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

# metals first and the cut last, so that the cut keeps its enclosure
proc via {level x y} {
    square metal$level $x $y 0.15
    square metal[expr {$level + 1}] $x $y 0.15
    square via$level $x $y 0.1
}

# one generated cell per parameter set; every device has its own guard ring,
# and neighbours in a row share the ring side between them. A ring side
# shared with a taller ring is drawn without contacts, because the two
# contact columns would not line up.
set cells [dict create]
proc generate {type w l left right} {
    global cells
    set key [list $type $w $l $left $right]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }

    # magic names a generated cell by a short hash of its parameters and
    # draws a second parameter set with the same hash into the first one's
    # cell, so a clash is moved off by dropping the generator's labels
    set parameters [list w $w l $l nf 1 guard 1 glc $left grc $right \
        viasrc 0 viadrn 0 viagate 0]
    foreach extra {{} {doports 0}} {
        set full [dict merge [sg13g2::${type}_defaults] $parameters $extra]
        set full [sg13g2::${type}_check $full]
        set name ${type}_[magic::get_gencell_hash $full]
        if {$name ni [dict values $cells]} {
            break
        }
    }
    box 0 0 0 0
    magic::gencell sg13g2::$type prototype {*}$parameters {*}$extra
    dict set cells $key [instance list celldef prototype]
    select cell prototype
    delete
    return [dict get $cells $key]
}

proc half_width {l} {
    return [expr {$l / 2.0 + 0.85}]
}

proc half_height {w} {
    return [expr {$w / 2.0 + 0.74}]
}

# rows from the top: name, kind, then per device its name, w, l, drain,
# gate and source nets and the exits of drain, gate and source (u up, d
# down, r on the ring); the drain sits on the outer side of the left half
# and of its mirror image on the right half
set rows {
    tail pmos {
        MT 1 4 tail strobe_b avdd d d r
    }
    quad_top pmos {
        DQ1 5 1 - - - - - -
        MIP1 5 1 dp inp tail u u u
        MIN1 5 1 dn inn tail u u u
        DQ2 5 1 - - - - - -
    }
    quad_bottom pmos {
        DQ3 5 1 - - - - - -
        MIN2 5 1 dn inn tail d d d
        MIP2 5 1 dp inp tail d d d
        DQ4 5 1 - - - - - -
    }
    cross pmos {
        MCP 2 0.45 clear_n no avdd u d r
        MXP 2 1 no yes dp d d u
        MXN 2 1 yes no dn d d u
        MYP 2 0.45 set_n yes avdd u d r
    }
    reset nmos {
        MCN 1 0.45 clear_n no avss d u r
        MRP 1 0.45 dp strobe_b avss u d r
        MRO 1 0.45 no strobe_b avss u d r
        MLN 2 1 no yes avss u u r
        MLY 2 1 yes no avss u u r
        MRY 1 0.45 yes strobe_b avss u d r
        MRN 1 0.45 dn strobe_b avss u d r
        MYN 1 0.45 set_n yes avss d u r
    }
    nand_n nmos {
        MON 1 0.45 decision qb avss d u r
        MNB2 2 0.45 nand_b q avss d u r
        MNB1 2 0.45 qb clear_n nand_b d u d
        MNA1 2 0.45 q set_n nand_a d u d
        MNA2 2 0.45 nand_a qb avss d u r
        MSN 1 1 strobe_b strobe avss d u r
    }
    nand_p pmos {
        MOP 2 0.45 decision qb avdd u d r
        MPB2 1 0.45 qb q avdd u d r
        MPB1 1 0.45 qb clear_n avdd u d r
        MPA1 1 0.45 q set_n avdd u d r
        MPA2 1 0.45 q qb avdd u d r
        MSP 1 1 strobe_b strobe avdd u d r
    }
}

# tracks of the channel below each row, from the top. A mirror pair that
# stays on its own side shares one track, split at the axis (a|b). A pair
# that crosses the axis takes two neighbouring tracks between two tracks of
# one net that is its own mirror image (a net named with + is a further
# track of the same net), so that both see the same neighbours.
set channels {
    tail {strobe_b inp|inn tail dp|dn}
    quad_top {}
    quad_bottom {tail inp inn tail+ dp dn tail++ clear_n|set_n}
    cross {strobe_b no yes strobe_b+ dp|dn}
    reset {strobe_b clear_n|set_n qb q strobe}
    nand_n {nand_b|nand_a qb|q decision strobe_b}
    nand_p {clear_n|set_n qb q strobe}
}
set pairs {dp dn no yes clear_n set_n qb q inp inn nand_b nand_a}
set matched {dp dn no yes clear_n set_n inp inn}
set partner [dict create]
foreach {left right} $pairs {
    dict set partner $left $right
    dict set partner $right $left
}

set pitch 0.7
set margin 0.8

# metal4 spines that join a net's tracks in several channels
set spines {
    strobe_b 0 {tail cross reset nand_n}
    tail -1.2 {tail quad_bottom}
    tail 1.2 {tail quad_bottom}
    dp -5.59 {tail quad_bottom cross}
    dn 5.59 {tail quad_bottom cross}
    inp -6.3 {tail quad_bottom}
    inn 6.3 {tail quad_bottom}
    clear_n -7.44 {quad_bottom reset nand_p}
    set_n 7.44 {quad_bottom reset nand_p}
    qb -2.0 {reset nand_n nand_p}
    q 2.0 {reset nand_n nand_p}
    strobe 4.9 {reset nand_p}
}

# placement: the middle two devices of each row sit either side of the
# axis x = 0, the channels between rows
set cursor 0.0
set reach [dict create]
set drops {}
foreach {row kind devices} $rows {
    set height 0
    set widths {}
    set centres {}
    set x 0.0
    set previous 0.0
    foreach {name w l drain gate source de ge se} $devices {
        set height [expr {max($height, [half_height $w])}]
        if {[llength $centres] > 0} {
            set x [expr {$x + $previous + [half_width $l] - 0.3}]
        }
        lappend centres $x
        lappend widths $w
        set previous [half_width $l]
    }
    set count [llength $centres]
    if {$count > 1} {
        set shift [expr {-([lindex $centres [expr {$count / 2 - 1}]] + [lindex $centres [expr {$count / 2}]]) / 2.0}]
    } else {
        set shift 0.0
    }
    set y [expr {$cursor - $height}]
    set first_l [lindex $devices 2]
    set last_l [lindex $devices end-6]
    set row_edge($row) [list [expr {$y + $height}] [expr {$y - $height}] \
        [expr {[lindex $centres 0] + $shift - [half_width $first_l]}] \
        [expr {[lindex $centres end] + $shift + [half_width $last_l]}]]
    set index 0
    foreach {name w l drain gate source de ge se} $devices {
        set x [expr {[lindex $centres $index] + $shift}]
        set flip [expr {$index >= $count / 2}]
        set left [expr {$index == 0 || [lindex $widths [expr {$index - 1}]] <= $w}]
        set right [expr {$index == $count - 1 || [lindex $widths [expr {$index + 1}]] <= $w}]
        if {$flip} {
            lassign [list $left $right] right left
        }
        set def [generate sg13_hv_$kind $w $l $left $right]
        box 0 0 0 0
        getcell $def [expr {$flip ? "h" : "0"}] child 0 0 parent [um $x] [um $y]
        identify $name
        set place($name) [list $x $y $w $l $flip $row]
        set connect($name) [list $drain $gate $source $de $ge $se]
        incr index
    }
    set cursor [expr {$y - $height}]
    set n 0
    foreach entry [dict get $channels $row] {
        foreach net [split $entry |] {
            set track_y($row,$net) [expr {$cursor - $margin - $n * $pitch}]
            if {[string first | $entry] >= 0} {
                set split($row,$net) 1
            }
        }
        incr n
    }
    if {$n > 0} {
        set cursor [expr {$cursor - 2 * $margin - ($n - 1) * $pitch}]
    } else {
        set cursor [expr {$cursor + 0.3}]
    }
}

# the channel on each side of a row
set row_names {}
foreach {row kind devices} $rows {
    lappend row_names $row
}
proc channel_of {row direction} {
    global row_names
    set index [lsearch $row_names $row]
    if {$direction eq "d"} {
        return $row
    }
    return [lindex $row_names [expr {$index - 1}]]
}

# the track of a net nearest to a drop that starts at y
proc track_key {channel net y} {
    global track_y
    set best ""
    foreach key [list $net $net+ $net++] {
        if {[info exists track_y($channel,$key)]} {
            if {$best eq "" || abs($track_y($channel,$key) - $y) < abs($track_y($channel,$best) - $y)} {
                set best $key
            }
        }
    }
    return $best
}

proc extend {channel net x} {
    global reach
    set key [list $channel $net]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# drops: metal2 from a terminal to its track, with via1 on the terminal and
# via2 on the track; a dummy is covered in metal1 from ring to ring
foreach name [array names place] {
    lassign $place($name) x y w l flip row
    lassign $connect($name) drain gate source de ge se
    if {$drain eq "-"} {
        rect metal1 [expr {$x - $l / 2.0 - 0.78}] [expr {$y - $w / 2.0 - 0.67}] \
            [expr {$x + $l / 2.0 + 0.78}] [expr {$y + $w / 2.0 + 0.67}]
        continue
    }
    # gate pads widened to the metal1 minimum area
    foreach pad {1 -1} {
        set py [expr {$y + $pad * ($w / 2.0 + 0.22)}]
        rect metal1 [expr {$x - 0.24}] [expr {$py - 0.105}] [expr {$x + 0.24}] [expr {$py + 0.105}]
    }
    set side [expr {$flip ? 1 : -1}]
    set terminals [list \
        [list d $drain $de [expr {$x + $side * ($l / 2.0 + 0.19)}] [expr {$w / 2.0 - 0.22}]] \
        [list g $gate $ge $x [expr {$w / 2.0 + 0.22}]] \
        [list s $source $se [expr {$x - $side * ($l / 2.0 + 0.19)}] [expr {$w / 2.0 - 0.22}]]]
    foreach terminal $terminals {
        lassign $terminal which net exit tx offset
        if {$exit eq "r"} {
            # source on the ring
            set inner [expr {$tx + $side * 0.15}]
            set outer [expr {$x - $side * ($l / 2.0 + 0.78)}]
            rect metal1 $inner [expr {$y - $w / 2.0 + 0.07}] $outer [expr {$y + $w / 2.0 - 0.07}]
            continue
        }
        set sign [expr {$exit eq "u" ? 1 : -1}]
        set ty [expr {$y + $sign * $offset}]
        set channel [channel_of $row $exit]
        set key [track_key $channel $net $ty]
        set level $track_y($channel,$key)

        # a drop of a mirror pair reaches as far as its partner's track too
        set end $level
        if {[dict exists $partner $net] && [lsearch $matched $net] >= 0} {
            set other [track_key $channel [dict get $partner $net] $ty]
            if {$other ne ""} {
                set far $track_y($channel,$other)
                if {abs($far - $ty) > abs($end - $ty)} {
                    set end $far
                }
            }
        }
        if {$which eq "g"} {
            square via1 $tx $ty 0.1
            rect metal2 [expr {$tx - 0.15}] [expr {$ty - $sign * 0.1}] [expr {$tx + 0.15}] \
                [expr {$end - $sign * 0.15}]
        } else {
            via 1 $tx $ty
            rect metal2 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$end - $sign * 0.15}]
        }
        via 2 $tx $level
        extend $channel $key $tx
        lappend drops [list $channel $key $tx $ty $end $level]
    }
}

# drops closer than the metal2 rule: the same net is joined on its track,
# and different nets must not overlap
foreach first $drops {
    foreach second $drops {
        lassign $first c1 n1 x1 y1 l1 t1
        lassign $second c2 n2 x2 y2 l2 t2
        if {$c1 ne $c2 || abs($x1 - $x2) >= 0.51} {
            continue
        }
        set low1 [expr {min($y1, $l1) - 0.15}]
        set high1 [expr {max($y1, $l1) + 0.15}]
        set low2 [expr {min($y2, $l2) - 0.15}]
        set high2 [expr {max($y2, $l2) + 0.15}]
        if {$n1 eq $n2} {
            set low [expr {min(max($low1, $low2), $t1 - 0.15)}]
            set high [expr {max(min($high1, $high2), $t1 + 0.15)}]
            rect metal2 $x1 $low $x2 $high
            continue
        }
        if {$low1 < $high2 + 0.21 && $low2 < $high1 + 0.21} {
            error "drops of $n1 at $x1 and $n2 at $x2 overlap in $c1"
        }
    }
}

# spines, each as long as its partner's too
foreach {net x stops} $spines {
    set levels {}
    foreach channel $stops {
        foreach key [list $net $net+ $net++] {
            if {[info exists track_y($channel,$key)]} {
                lappend levels $track_y($channel,$key)
                extend $channel $key $x
                via 3 $x $track_y($channel,$key)
            }
        }
    }
    set spine_levels($net,$x) $levels
    set spine_x($net) $x
    set spine_y($net) [tcl::mathfunc::max {*}$levels]
}
foreach {net x stops} $spines {
    set levels $spine_levels($net,$x)
    if {[dict exists $partner $net] && [info exists spine_levels([dict get $partner $net],[expr {-$x}])]} {
        lappend levels {*}$spine_levels([dict get $partner $net],[expr {-$x}])
    }
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$levels] \
        [expr {$x + 0.15}] [tcl::mathfunc::max {*}$levels]
}

# the dp and dn tracks that cross the axis below the quad lie at different
# distances from the rows on either side, and the extraction gives dn more
# capacitance to the supplies and inputs than dp; dp's half of the split
# track below the cross row is lengthened by this much to even them, because
# a difference of 0.01 fF moves the offset by about 0.16 mV
set balance {dp 0.23}

# tracks: the halves of a split track are mirror images of each other, and
# every other track spans the widest extent of its channel on both sides
set widest [dict create]
dict for {key extent} $reach {
    lassign $key channel net
    lassign $extent low high
    set side [expr {max(abs($low), abs($high))}]
    if {![dict exists $widest $channel] || [dict get $widest $channel] < $side} {
        dict set widest $channel $side
    }
}
dict for {key extent} $reach {
    lassign $key channel net
    lassign $extent low high
    if {[info exists split($channel,$net)]} {
        set other [list $channel [dict get $partner $net]]
        if {[dict exists $reach $other]} {
            lassign [dict get $reach $other] other_low other_high
            set low [expr {min($low, -$other_high)}]
            set high [expr {max($high, -$other_low)}]
        }
        if {$low < 0 && $high > 0} {
            error "split track $net crosses the axis in $channel"
        }
    } else {
        set high [dict get $widest $channel]
        set low [expr {-$high}]
    }
    if {$channel eq "cross" && [dict exists $balance $net]} {
        set low [expr {$low - [dict get $balance $net]}]
    }
    set y $track_y($channel,$net)
    set track_span($channel,$net) [list $low $high]
    rect metal3 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
}

# rings: the tail row to the quad, the quad to the cross row, the reset row
# to the nand row, and the cross row round the outside to the nand pmos row;
# each strap lands on the metal1 ring of the device under it
proc ring_at {row x} {
    global place
    foreach name [array names place] {
        lassign $place($name) cx cy w l flip device_row
        set half [expr {[half_width $l] - 0.07}]
        if {$device_row eq $row && abs($x - $cx) <= $half} {
            set height [expr {[half_height $w] - 0.07}]
            return [list [expr {$cy + $height}] [expr {$cy - $height}]]
        }
    }
    error "no ring of $row at $x"
}
proc row_side {row side} {
    global row_edge
    return [expr {[lindex $row_edge($row) [expr {$side < 0 ? 2 : 3}]] - $side * 0.07}]
}
proc strap {x1 x2 upper lower} {
    set top [expr {[lindex [ring_at $upper $x1] 1] + 0.16}]
    set bottom [expr {[lindex [ring_at $lower $x1] 0] - 0.16}]
    rect metal1 $x1 $top $x2 $bottom
}
foreach side {-1 1} {
    set x [row_side tail $side]
    strap [expr {$x - $side * 0.1}] [expr {$x + $side * 0.38}] tail quad_top
    set x [row_side cross $side]
    strap [expr {$x - $side * 0.1}] [expr {$x + $side * 0.38}] quad_bottom cross
    strap [expr {$side * 4.7}] [expr {$side * 5.0}] reset nand_n

    set x [row_side cross $side]
    set outer [expr {[row_side reset $side] + $side * 0.7}]
    set turn [lindex [ring_at cross [expr {$x - $side * 0.1}]] 1]
    set end [expr {[row_side nand_p $side] - $side * 0.1}]
    set landing [lindex [ring_at nand_p $end] 0]
    rect metal1 [expr {$x - $side * 0.16}] [expr {$turn + 0.16}] $outer [expr {$turn - 0.24}]
    rect metal1 $outer [expr {$turn + 0.16}] [expr {$outer + $side * 0.4}] [expr {$landing - 0.16}]
    rect metal1 [expr {$outer + $side * 0.4}] [expr {$landing - 0.16}] \
        [expr {$end - $side * 0.06}] [expr {$landing + 0.24}]
}

# one well over the tail, quad and cross rows
set well [expr {[lindex $row_edge(quad_top) 3] + 0.62}]
rect nwell -$well [expr {[lindex $row_edge(cross) 1] - 0.62}] $well [expr {[lindex $row_edge(tail) 0] + 0.62}]

# labels inside the metal
proc port_label {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}
proc track_middle {channel net} {
    global track_span
    lassign $track_span($channel,$net) low high
    return [expr {($low + $high) / 2.0}]
}
port_label inp metal4 $spine_x(inp) $spine_y(inp)
port_label inn metal4 $spine_x(inn) $spine_y(inn)
port_label strobe metal4 $spine_x(strobe) $spine_y(strobe)
port_label decision metal3 [track_middle nand_n decision] $track_y(nand_n,decision)
port_label avdd metal1 0 [expr {[lindex [ring_at tail 0] 0] - 0.08}]
port_label avss metal1 0 [expr {[lindex [ring_at reset 0] 1] + 0.08}]

# inner nets named once each, on one of their tracks
set named {inp inn strobe decision}
foreach {row tracks} $channels {
    foreach net [split [join $tracks] " |"] {
        if {$net in $named || [string match *+ $net]} {
            continue
        }
        lappend named $net
        set x [track_middle $row $net]
        set y $track_y($row,$net)
        box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
        label $net c metal3
    }
}

select top cell
gds write $::env(GDS_OUT)
quit -noprompt
