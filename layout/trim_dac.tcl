drc off
load trim_dac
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
    rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vstack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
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
    getcell [dict get $cells $key] 0 child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc tap {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

# unit rows of two fingers, drain at each end and the shared source in the
# middle; rows 1.44 um apart share their gate contact strips, so the gates of
# a band form one ladder
set pitch 1.44
set end 100.38
set bands {26 26 27 26 26}
set rows [expr {[tcl::mathop::+ {*}$bands]}]
set centre [expr {$rows / 2}]

# an n tap between bands, because every point of the 100 um fingers must lie
# within 20 um of one (LU.a). The dummy rows at both ends keep their own
# gate strips, so that their gates can sit on avdd with their drains and
# sources, and LVS drops them.
set dummy_gap 2.0
set last_row [expr {$rows - 1}]
set y 0.0
set row_y {}
set tap_y {}
set band_edges {}
foreach size $bands {
    lappend tap_y $y
    set y [expr {$y + $pitch}]
    for {set k 0} {$k < $size} {incr k} {
        set row [llength $row_y]
        if {$row == $last_row} {
            set y [expr {$y + $dummy_gap - $pitch}]
        }
        if {$k == 0} {
            lappend band_edges [expr {max($row, 1)}]
        }
        if {$k == $size - 1} {
            lappend band_edges [expr {min($row, $last_row - 1)}]
        }
        lappend row_y $y
        if {$row == 0} {
            set y [expr {$y + $dummy_gap - $pitch}]
        }
        set y [expr {$y + $pitch}]
    }
}
lappend tap_y $y
set top_y $y

# drains, by row and side; the end rows are dummies. Bit 0 and the fixed
# unit share the centre row as a point-symmetric pair, so the fn side at code
# 128 stays centred. The rounding unit sits above bit 0, and the slot that
# mirrors it, the 258th, stays undrawn: a finger there would hang on the
# ibias ladder as a dummy that LVS keeps.
for {set row 0} {$row < $rows} {incr row} {
    set drain($row,L) avdd
    set drain($row,R) avdd
}
set drain($centre,L) tail0
set drain($centre,R) tail_fixed
set drain([expr {$centre + 1}],L) tail_round
set drain([expr {$centre - 1}],R) none

# every other bit in point-symmetric pairs about the array centre, bit 7 - k
# on every pair whose index has k trailing zeros, so that each bit spreads
# over the whole array
set pairs [list [list [expr {$centre + 1}] R]]
for {set distance 2} {$distance < $centre} {incr distance} {
    lappend pairs [list [expr {$centre + $distance}] L] [list [expr {$centre + $distance}] R]
}
set index 0
foreach pair $pairs {
    incr index
    set zeros 0
    while {($index >> $zeros) % 2 == 0} {
        incr zeros
    }
    lassign $pair row side
    set net tail[expr {7 - $zeros}]
    set drain($row,$side) $net
    set drain([expr {2 * $centre - $row}],[expr {$side eq "L" ? "R" : "L"}]) $net
}

# tail buses on metal3 near each end of the rows, and their tracks on
# metal4, 1 um apart: the tails hang on fp and fn through the switches, and
# their coupling costs the amplifier phase margin
set tails {tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail_round tail_fixed}
for {set index 0} {$index < 10} {incr index} {
    set net [lindex $tails $index]
    set bus(L,$net) [expr {-99.5 + 1.2 * $index}]
    set bus(R,$net) [expr {99.5 - 1.2 * $index}]
}

# tracks on metal4 under the array, lanes on metal3 in the driver channels
set track_y(ibias) -1.5
for {set index 0} {$index < 10} {incr index} {
    set track_y([lindex $tails $index]) [expr {-2.9 - 1.2 * $index}]
}
foreach channel {A B C} top {-15.2 -27.7 -39.7} names {
    {code code_n gate_a gate_b tie_avdd tie_avss}
    {fp avdd fn tail code_n gate_a gate_b avss}
    {code code_n}
} {
    set index 0
    foreach name $names {
        set lane_y($channel,$name) [expr {$top - 0.8 * $index}]
        incr index
    }
}

proc reach {key x} {
    global extent
    if {![info exists extent($key)]} {
        set extent($key) [list $x $x]
    }
    lassign $extent($key) low high
    set extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# a metal2 drop from y_from to a lane of the slice, with its via there
proc drop {group net channel x y_from} {
    global lane_y
    set y $lane_y($channel,$net)
    via 2 $x $y
    reach $group,$channel,$net $x
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y
}

for {set row 0} {$row < $rows} {incr row} {
    set y [lindex $row_y $row]
    if {$drain($row,R) eq "none"} {
        place U$row sg13_hv_pmos -50.19 $y w 1 l 100 nf 1 viagate 0
    } else {
        place U$row sg13_hv_pmos 0 $y w 1 l 100 nf 2 viagate 0
    }
    foreach side {L R} sign {-1 1} {
        set x [expr {$sign * $end}]
        set net $drain($row,$side)
        if {$net eq "none"} {
            continue
        } elseif {$net eq "avdd"} {
            rect metal2 $x [expr {$y - 0.1}] 0 [expr {$y + 0.1}]
        } else {
            set bx $bus($side,$net)
            rect metal2 $x [expr {$y - 0.1}] $bx [expr {$y + 0.1}]
            via 2 $bx $y
            set used($side,$net) 1
        }
    }
}

# dummy gates to the taps beside them
foreach row [list 0 $last_row] tap [list [lindex $tap_y 0] [lindex $tap_y end]] {
    foreach x {-25.0 25.0} {
        rect metal1 [expr {$x - 0.2}] [lindex $row_y $row] [expr {$x + 0.2}] $tap
    }
}

# taps and the source spine
foreach y $tap_y {
    tap hvn -100.6 100.6 $y
    via 1 0 $y
}
rect metal2 -0.1 0 0.1 $top_y

foreach name [array names used] {
    lassign [split $name ,] side net
    set x $bus($side,$net)
    rect metal3 [expr {$x - 0.1}] $track_y($net) [expr {$x + 0.1}] [lindex $row_y end-1]
    vstack 3 4 $x $track_y($net)
    reach T,$net $x
}

rect nwell -101.6 -1.0 101.6 [expr {$top_y + 1.0}]

# gate ladders to ibias at both edges of every band
set ladder_x 50.19
foreach {first last} $band_edges {
    foreach x [list -$ladder_x $ladder_x] {
        vstack 1 3 $x [expr {[lindex $row_y $first] - 0.72}]
        vstack 1 3 $x [expr {[lindex $row_y $last] + 0.72}]
    }
}
foreach x [list -$ladder_x $ladder_x] {
    rect metal3 [expr {$x - 0.15}] $track_y(ibias) [expr {$x + 0.15}] [expr {[lindex $row_y end] + 0.72}]
    vstack 3 4 $x $track_y(ibias)
    reach T,ibias $x
}

# drivers: one slice a bit, then the rounding unit and the fixed unit. Each
# device is {name type w l drain gate source}; gate_a is the gate driven by
# code, gate_b the one driven by its complement
set drivers_p {
    {inv sg13_hv_pmos 0.3 4 code_n code avdd}
    {drive_a sg13_hv_pmos 4 0.45 gate_a code avdd}
    {drive_b sg13_hv_pmos 4 0.45 gate_b code_n avdd}
}
set drivers_n {
    {inv sg13_hv_nmos 2 0.45 code_n code avss}
    {drive_a sg13_hv_nmos 0.3 2 gate_a code avss}
    {drive_b sg13_hv_nmos 0.3 2 gate_b code_n avss}
}
set bit_switches {
    {to_fp sg13_hv_pmos 1 0.45 fp gate_a tail}
    {to_fn sg13_hv_pmos 1 0.45 fn gate_b tail}
}
set round_switches {
    {to_fp sg13_hv_pmos 1 0.45 fp tie_avdd tail}
    {to_fn sg13_hv_pmos 1 0.45 fn gate_a tail}
    {to_sink sg13_hv_pmos 1 0.45 avss gate_b tail}
}
# the fixed unit: fp switch held off, fn switch held on
set fixed_gates {fp tie_avdd fn tie_avss}
set fixed_switches [list \
    [list to_fp sg13_hv_pmos 1 0.45 fp [dict get $fixed_gates fp] tail] \
    [list to_fn sg13_hv_pmos 1 0.45 fn [dict get $fixed_gates fn] tail]]

set slices {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend slices [list code$bit tail$bit [concat $bit_switches $drivers_p] $drivers_n]
}
lappend slices [list round tail_round [concat $round_switches $drivers_p] $drivers_n]
lappend slices [list fixed tail_fixed $fixed_switches {}]

set p_y -23.2
set n_y -35.7
set ntap_y -26.5
set ptap_y -38.5
set left -100.6
set avdd_x -100.0
set avss_x -99.2

# channel B's supply and output lanes run the whole width; every other lane
# belongs to its slice
proc lane_key {group channel net} {
    if {$channel eq "B" && $net in {fp fn avdd avss}} {
        return global,B,$net
    }
    return $group,$channel,$net
}

# w 0.3 devices get longer source and drain pads, outward, for the metal1
# minimum area
proc small_pads {x y w l} {
    if {$w < 0.5} {
        set pad [expr {$l / 2.0 + 0.19}]
        rect metal1 [expr {$x - $pad - 0.5}] [expr {$y - 0.09}] [expr {$x - $pad + 0.1}] [expr {$y + 0.09}]
        rect metal1 [expr {$x + $pad - 0.1}] [expr {$y - 0.09}] [expr {$x + $pad + 0.5}] [expr {$y + 0.09}]
    }
}

# Each driver device has one gate contact, on the side of its gate lane; the
# generator's origin then sits 0.095 um off the diffusion's centre, toward
# the contact. The n row sits under the p row. An n drop never reaches the
# p row's upper lanes (fp, avdd, fn, tail), so it keeps clear only of the p
# drops that go down to the lower ones.
set x -88.0
foreach slice $slices {
    lassign $slice group tail p_devices n_devices
    set start $x
    set nets [dict create]
    set low_drops {}

    # p devices: sources and drains down to channel B, gates up to channel A
    foreach device $p_devices {
        lassign $device name type w l d g s
        set half [expr {$l / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        place ${group}_p_$name $type $x [expr {$p_y + 0.095}] w $w l $l nf 1 viagate 0 topc 1 botc 0
        small_pads $x $p_y $w $l
        set pad [expr {$l / 2.0 + 0.19}]
        foreach net [list $d $s] sign {-1 1} {
            set px [expr {$x + $sign * $pad}]
            set y $lane_y(B,$net)
            via 2 $px $y
            reach [lane_key $group B $net] $px
            rect metal2 [expr {$px - 0.1}] $p_y [expr {$px + 0.1}] $y
            dict lappend nets $net B
            if {$net ni {fp avdd fn tail}} {
                lappend low_drops $px
            }
        }
        set strip [expr {$p_y + $w / 2.0 + 0.22}]
        set gy [expr {$strip + 0.6}]
        rect metal1 [expr {$x - 0.1}] $strip [expr {$x + 0.1}] $gy
        via 1 $x $gy
        drop $group $g A $x $gy
        dict lappend nets $g A
        set x [expr {$x + $half + ($w < 0.5 ? 1.1 : 0.6)}]
    }
    set p_end $x

    # n devices: sources and drains up to channel B, gates down to channel C
    set x $start
    foreach device $n_devices {
        lassign $device name type w l d g s
        set half [expr {$l / 2.0 + 0.34}]
        set pad [expr {$l / 2.0 + 0.19}]
        set x [expr {$x + $half}]
        set clear 0
        while {!$clear} {
            set clear 1
            foreach px $low_drops {
                if {abs($px - $x + $pad) < 0.65 || abs($px - $x - $pad) < 0.65} {
                    set clear 0
                }
            }
            if {!$clear} {
                set x [expr {$x + 0.1}]
            }
        }
        place ${group}_n_$name $type $x [expr {$n_y - 0.095}] w $w l $l nf 1 viagate 0 topc 0 botc 1
        small_pads $x $n_y $w $l
        foreach net [list $d $s] sign {-1 1} {
            set px [expr {$x + $sign * $pad}]
            set y $lane_y(B,$net)
            via 2 $px $y
            reach [lane_key $group B $net] $px
            rect metal2 [expr {$px - 0.1}] $y [expr {$px + 0.1}] $n_y
            dict lappend nets $net B
        }
        set strip [expr {$n_y - $w / 2.0 - 0.22}]
        set gy [expr {$strip - 0.6}]
        rect metal1 [expr {$x - 0.1}] $gy [expr {$x + 0.1}] $strip
        via 1 $x $gy
        drop $group $g C $x $gy
        dict lappend nets $g C
        set x [expr {$x + $half + ($w < 0.5 ? 1.1 : 0.6)}]
    }

    # connectors between the channels, and up to the tail track
    set x [expr {max($x, $p_end) + 0.4}]
    foreach net [dict keys $nets] {
        set channels [lsort -unique [dict get $nets $net]]
        switch $net {
            fp - fn - avdd - avss {continue}
            tie_avdd {set spots {{A tie_avdd} {B avdd}}}
            tie_avss {set spots {{A tie_avss} {B avss}}}
            tail {set spots [list {B tail} [list T $tail]]}
            default {
                if {[llength $channels] < 2} {
                    continue
                }
                set spots {}
                foreach channel $channels {
                    lappend spots [list $channel $net]
                }
            }
        }
        set ys {}
        foreach spot $spots {
            lassign $spot channel name
            if {$channel eq "T"} {
                set y $track_y($name)
                vstack 2 4 $x $y
                reach T,$name $x
            } else {
                set y $lane_y($channel,$name)
                via 2 $x $y
                reach [lane_key $group $channel $name] $x
            }
            lappend ys $y
        }
        rect metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
        set x [expr {$x + 0.65}]
    }
    set x [expr {$x + 1.2}]
}
set right $x

# master: 31 fingers of 1u/10u in rows of two between dummy rows, beside
# the drivers and under the array's corner; the top row has one finger
set master_x [expr {$right + 12.8}]
set master_end 10.38
set master_rows 18
set master_base -46.2
set master_y {}
set y [expr {$master_base + $pitch}]
for {set row 0} {$row < $master_rows} {incr row} {
    if {$row == 1 || $row == $master_rows - 1} {
        set y [expr {$y + $dummy_gap - $pitch}]
    }
    lappend master_y $y
    if {$row == $master_rows - 2} {
        place M$row sg13_hv_pmos [expr {$master_x - 5.19}] $y w 1 l 10 nf 1 viagate 0
    } else {
        place M$row sg13_hv_pmos $master_x $y w 1 l 10 nf 2 viagate 0
    }
    if {$row == 0 || $row == $master_rows - 1} {
        rect metal2 [expr {$master_x - $master_end}] [expr {$y - 0.1}] \
            [expr {$master_x + $master_end}] [expr {$y + 0.1}]
    }
    set y [expr {$y + $pitch}]
}
set master_top $y
foreach y [list $master_base $master_top] row [list 0 [expr {$master_rows - 1}]] {
    tap hvn [expr {$master_x - 10.8}] [expr {$master_x + 10.8}] $y
    via 1 $master_x $y
    rect metal1 [expr {$master_x - 2.7}] [lindex $master_y $row] [expr {$master_x - 2.3}] $y
    rect metal1 [expr {$master_x + 2.3}] [lindex $master_y $row] [expr {$master_x + 2.7}] $y
}
rect metal2 [expr {$master_x - 0.1}] $master_base [expr {$master_x + 0.1}] $master_top
rect nwell [expr {$master_x - 11.8}] [expr {$master_base - 1.0}] [expr {$master_x + 11.8}] [expr {$master_top + 1.0}]

# diode: both drain columns and the gate ladder rise on metal3 past the top
# dummy row, whose drains are on avdd, to a collector; it reaches the ibias
# track on metal5 over the tail tracks
set collector [expr {$master_top + 1.0}]
set first_y [lindex $master_y 1]
foreach sign {-1 1} last [list [lindex $master_y end-1] [lindex $master_y end-2]] {
    set x [expr {$master_x + $sign * $master_end}]
    rect metal2 [expr {$x - 0.1}] $first_y [expr {$x + 0.1}] $last
    via 2 $x $last
    rect metal3 [expr {$x - 0.15}] $last [expr {$x + 0.15}] $collector
    set gx [expr {$master_x + $sign * 5.19}]
    vstack 1 3 $gx [expr {$last + 0.72}]
    rect metal3 [expr {$gx - 0.15}] [expr {$last + 0.72}] [expr {$gx + 0.15}] $collector
}
rect metal3 [expr {$master_x - $master_end - 0.15}] [expr {$collector - 0.15}] \
    [expr {$master_x + $master_end + 0.15}] [expr {$collector + 0.15}]
vstack 3 5 $master_x $collector
rect metal5 [expr {$master_x - 0.2}] $collector [expr {$master_x + 0.2}] $track_y(ibias)
via 4 $master_x $track_y(ibias)
reach T,ibias $master_x

# master wells to the drivers' avdd lane
set tie_x [expr {$master_x - 11.5}]
rect metal1 [expr {$tie_x - 0.2}] [expr {$master_base - 0.2}] [expr {$master_x - 10.5}] [expr {$master_base + 0.2}]
via 1 $tie_x $master_base
rect metal2 [expr {$tie_x - 0.1}] $master_base [expr {$tie_x + 0.1}] $lane_y(B,avdd)
via 2 $tie_x $lane_y(B,avdd)
reach global,B,avdd $tie_x

# wells and ties of the drivers, each tied to its lane at the left end
tap hvn $left $right $ntap_y
rect nwell [expr {$left - 1.0}] [expr {$ntap_y - 1.0}] [expr {$right + 1.0}] [expr {$p_y + 3.2}]
tap hvp $left $right $ptap_y
rect metal2 [expr {$avdd_x - 0.1}] $lane_y(B,avdd) [expr {$avdd_x + 0.1}] 0
via 1 $avdd_x 0
via 1 $avdd_x $ntap_y
via 2 $avdd_x $lane_y(B,avdd)
reach global,B,avdd $avdd_x
rect metal2 [expr {$avss_x - 0.1}] $ptap_y [expr {$avss_x + 0.1}] $lane_y(B,avss)
via 1 $avss_x $ptap_y
via 2 $avss_x $lane_y(B,avss)
reach global,B,avss $avss_x

# lanes and tracks
foreach key [array names extent] {
    lassign $extent($key) low high
    set parts [split $key ,]
    if {[lindex $parts 0] eq "T"} {
        set y $track_y([lindex $parts 1])
        rect metal4 [expr {$low - 0.2}] [expr {$y - 0.1}] [expr {$high + 0.2}] [expr {$y + 0.1}]
    } else {
        set y $lane_y([lindex $parts 1],[lindex $parts 2])
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
    }
}

# ports
foreach net {fp fn avdd avss} {
    lassign $extent(global,B,$net) low
    set y $lane_y(B,$net)
    port_label $net metal3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$low + 0.2}] [expr {$y + 0.15}]
}
foreach group {code0 code1 code2 code3 code4 code5 code6 code7 round} {
    lassign $extent($group,C,code) low
    set y $lane_y(C,code)
    port_label $group metal3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$low + 0.2}] [expr {$y + 0.15}]
}
lassign $extent(T,ibias) low
port_label ibias metal4 [expr {$low - 0.2}] [expr {$track_y(ibias) - 0.15}] [expr {$low + 0.2}] [expr {$track_y(ibias) + 0.15}]

select top cell
gds write $::env(GDS_OUT)
quit -noprompt
