gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load folded_cascode -silent
drc off

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layers x y half} {
    foreach layer $layers {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# metal squares first, the cuts last, so that each cut keeps its enclosure;
# a metal between two cuts is 0.4 um square for its minimum area
proc via {x y from to} {
    set stack {metal1 via1 metal2 via2 metal3}
    set first [lsearch $stack $from]
    set last [lsearch $stack $to]
    foreach layer [lrange $stack $first $last] {
        if {[string match metal* $layer]} {
            set half [expr {$layer eq $from || $layer eq $to ? 0.15 : 0.2}]
            square $layer $x $y $half
        }
    }
    foreach layer [lrange $stack $first $last] {
        if {[string match via* $layer]} {
            square $layer $x $y 0.1
        }
    }
}

# a device from the kit's generator, its diffusion centred on x y, its gate
# contact above the diffusion (turn 1) or below it (turn -1); the generator's
# origin sits 0.095 um off the diffusion's centre, toward the gate contact
proc mos {name type w l x y turn} {
    global devices
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def [expr {$turn > 0 ? 0 : "v"}] child 0 0 parent $x [expr {$y + 0.095 * $turn}]
    identify $name
    dict set devices $name [list $x $y $w $l $turn]
}

proc terminal_x {name which} {
    global devices
    lassign [dict get $devices $name] x y w l turn
    switch $which {
        d {return [expr {$x - $l / 2.0 - 0.19}]}
        s {return [expr {$x + $l / 2.0 + 0.19}]}
        g {return $x}
    }
}

# metal1 from a terminal out to a level, with a via to the level's track
# unless the level is a tap rail
proc hook {name which net level {track 1}} {
    global devices tracks rails
    lassign [dict get $devices $name] x y w l turn
    set tx [terminal_x $name $which]
    if {$which eq "g"} {
        paint_box metal1 [expr {$tx - 0.15}] [expr {$y + $turn * ($w / 2.0 + 0.14)}] \
            [expr {$tx + 0.15}] $level
    } else {
        paint_box metal1 [expr {$tx - 0.13}] $y [expr {$tx + 0.13}] $level
    }
    if {$track && [lsearch -exact -real $rails $level] < 0} {
        via $tx $level metal1 metal2
        dict lappend tracks "$net $level" $tx
    }
}

# a dummy's gate contact joined to both its diffusion strips
proc tie_dummy {name} {
    global devices
    lassign [dict get $devices $name] x y w l turn
    set edge [expr {$y + $turn * $w / 2.0}]
    paint_box metal1 [expr {$x - $l / 2.0 - 0.32}] [expr {$edge + $turn * 0.30}] \
        [expr {$x + $l / 2.0 + 0.32}] [expr {$edge - $turn * 0.30}]
}

# a metal3 line with vias to the tracks it crosses at levels, stacks down to
# the tap rails, and stacks down to metal1 at landings
proc spine {net x y1 y2 levels {landings {}}} {
    global tracks rails
    paint_box metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach level $levels {
        if {[lsearch -exact -real $rails $level] >= 0} {
            via $x $level metal1 metal3
        } else {
            via $x $level metal2 metal3
            dict lappend tracks "$net $level" $x
        }
    }
    foreach level $landings {
        via $x $level metal1 metal3
    }
}

proc pad {net layer x y} {
    square $layer $x $y 0.5
    label $net c $layer
    port make
}

set devices {}
set tracks {}

# band of matched pairs about y = 0, the p side (cp, fp, outn, sinkn) above
# and the n side below; a row's gates face the gate channel, its drains and
# sources the channel on the other side
set rows {r1 {18.8 -1} r2 {9.4 1} r3 {-9.4 -1} r4 {-18.8 1}}
set gates 14.1
set rail_top 24.9

# bias and start-up strip below: pmos row (gates up), nmos row (gates down)
# and the long pull-up; the pmos gates meet level g, their drains levels u,
# the nmos drains levels d and their gates levels e
set row_pmos -26.6
set row_nmos -48.7
set row_pullup -52.4
set g -25.7
lassign {-33.7 -34.3 -34.9 -35.5} u1 u2 u3 u4
lassign {-39.7 -40.3 -40.9 -41.5} d1 d2 d3 d4
lassign {-49.6 -50.2 -50.8} e1 e2 e3
set rail_n -36.9
set rail_p -38.8
set rail_bottom -53.8
set bottom -54.72
set rails [list $rail_top 0 -$rail_top $rail_n $rail_p $rail_bottom]

# levels of the upper rows' drains and sources; a lower row takes the
# mirror level of the net on the other side
set levels {
    r1 {fn 23.4 sinkp 23.4 fp 24.0 sinkn 24.0 avdd 24.9 avss 24.9}
    r2 {fn 0.9 sinkp 0.9 cp 1.5 sinkn 1.5 fp 2.1 outn 2.7 bp 3.3 avdd 0 avss 0}
}
set swap {cp cn cn cp bp bn bn bp fp fn fn fp outn outp outp outn sinkn sinkp sinkp sinkn}

proc other_side {net} {
    global swap
    if {[dict exists $swap $net]} {
        return [dict get $swap $net]
    }
    return $net
}

proc level {row net} {
    global levels
    switch $row {
        r1 - r2 {return [dict get $levels $row $net]}
        r3 {return [expr {-[dict get $levels r2 [other_side $net]]}]}
        r4 {return [expr {-[dict get $levels r1 [other_side $net]]}]}
    }
}

proc band_device {name kind w l x row drain source gate} {
    global rows
    lassign [dict get $rows $row] y turn
    set yc [expr {$y + $turn * (4 - $w / 2.0)}]
    mos $name sg13_hv_$kind $w $l $x $yc $turn
    if {$drain eq ""} {
        set supply [expr {$kind eq "pmos" ? "avdd" : "avss"}]
        tie_dummy $name
        hook $name d $supply [level $row $supply]
        hook $name s $supply [level $row $supply]
        return
    }
    hook $name d $drain [level $row $drain]
    hook $name s $source [level $row $source]
}

# pairs stacked about the axis, a dummy outside each: x, device, w, l, the
# upper and lower device, the upper one's drain, source and gate
set pairs {
    5.0   nmos 2 0.45 MNK1  MNK2  cp    bp    hold
    8.0   nmos 8 1    MNC1  MNC2  fp    cp    vcg
    43.18 pmos 8 1    MPC1  MPC2  outn  fp    vpc
    46.2  nmos 8 1    MNSC1 MNSC2 outn  sinkn vnc
    51.98 nmos 1 8    MNS3  MNS4  sinkn avss  cmc
}
foreach {x kind w l upper lower drain source gate} $pairs {
    band_device D${upper} $kind $w $l $x r1 {} {} {}
    band_device $upper $kind $w $l $x r2 $drain $source $gate
    band_device $lower $kind $w $l $x r3 [other_side $drain] [other_side $source] $gate
    band_device D${lower} $kind $w $l $x r4 {} {} {}
    foreach {name side} [list $upper 1 $lower -1] {
        hook $name g $gate [expr {$side * $gates}] 0
    }
}

# common-centroid arrays with short dummies at the row ends: the folding
# sources mirror each other about the axis (five fingers a side need the
# outer rows at twice the inner rows' height), the sinks are each symmetric
set arrays {
    pmos 8 8  25.92 9.2  {A {MP1 fp} B {MP2 fn}} avdd ibias
        {r1 {A B A} r2 {B B} r3 {A A} r4 {B A B}}
    nmos 8 16 84.74 17.2 {A {MNS1 sinkn} B {MNS2 sinkp}} avss nb
        {r1 {A B A} r2 {B A B} r3 {B A B} r4 {A B A}}
}
foreach {kind w l centre pitch sides source gate pattern} $arrays {
    foreach {row fingers} $pattern {
        set count [llength $fingers]
        set first [expr {$centre - ($count - 1) * $pitch / 2.0}]
        set offset [expr {$l / 2.0 + 0.34 + 0.6 + 0.84}]
        foreach k {0 1} x [list [expr {$first - $offset}] [expr {$first + ($count - 1) * $pitch + $offset}]] {
            band_device D[string toupper [string index $kind 0]]_${row}_$k $kind $w 1 $x $row {} {} {}
        }
        lassign [dict get $rows $row] y turn
        set side [expr {$y > 0 ? 1 : -1}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$first + $k * $pitch}]
            lassign [dict get $sides [lindex $fingers $k]] name drain
            set finger ${name}_${row}_$k
            band_device $finger $kind $w $l $x $row $drain $source $gate

            # gates join across the gate channel
            lassign [dict get $devices $finger] fx fy
            set level [expr {$side * $gates}]
            paint_box metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$fy + $turn * ($w / 2.0 + 0.14)}] \
                [expr {$x + $l / 2.0 - 0.02}] $level
            if {$gate eq "nb"} {
                via $x $level metal1 metal2
                dict lappend tracks "nb $level" $x
            }
        }
    }
}

# strip devices: name, device, w, l, x, row
set strip {
    MP4    pmos 3.2 8    14.5    upper
    MPB    pmos 6.4 8    23.7    upper
    MP3    pmos 6.4 8    32.9    upper
    MP5    pmos 3.2 8    42.1    upper
    MPCB   pmos 0.5 10   52.38   upper
    MPR    pmos 0.5 2    59.66   upper
    MPHD   pmos 2   0.45 62.165  upper
    MNHN   nmos 0.5 8    68.6    upper
    MNHP   nmos 0.5 8    80.5    upper
    MND    nmos 1   4    11.69   lower
    MNT_1  nmos 5.5 4    16.97   lower
    MNT_2  nmos 5.5 4    22.25   lower
    MNT_3  nmos 5.5 4    27.53   lower
    MNT_4  nmos 5.5 4    32.81   lower
    MNB    nmos 4   4    38.09   lower
    MN5    nmos 2   4    43.37   lower
    MNCB   nmos 1   20   56.65   lower
    MNHB_1 nmos 6   4    69.93   lower
    MNHB_2 nmos 6   4    75.21   lower
    MNR    nmos 2   0.45 78.715  lower
    MNHD   nmos 1   1    80.72   lower
    MNHT   nmos 1   4    84.5    lower
    MPHU   pmos 0.5 100  51.49   pullup
}
foreach {name kind w l x row} $strip {
    switch $row {
        upper {mos $name sg13_hv_$kind $w $l $x [expr {$row_pmos - $w / 2.0}] 1}
        lower {mos $name sg13_hv_$kind $w $l $x [expr {$row_nmos + $w / 2.0}] -1}
        pullup {mos $name sg13_hv_$kind $w $l $x [expr {$row_pullup - $w / 2.0}] 1}
    }
}

# strip connections: device, terminal, net, level; a level after @ is a
# landing where a spine or a jumper meets the terminal
set hooks [subst {
    MP4 d vcg $u1         MP4 s avdd $rail_n      MP4 g ibias $g
    MPB d ibias $u1       MPB s avdd $rail_n      MPB g ibias $g
    MP3 d nb $u2          MP3 s avdd $rail_n      MP3 g ibias $g
    MP5 d vnc $u1         MP5 s avdd $rail_n      MP5 g ibias $g
    MPCB d vpc $u2        MPCB s avdd $rail_n     MPCB g vpc $g
    MPR d release $u2     MPR s avdd $rail_n      MPR g sense @$g
    MPHD d hold $u3       MPHD s avdd $rail_n     MPHD g release @$g
    MNHN d sense $u4      MNHN s sense_low $u1    MNHN g bn @$g
    MNHP d sense $u4      MNHP s sense_low $u1    MNHP g bp @$g
    MND d vcg $d2         MND s vcgy $d4          MND g vcg $e1
    MNB d nb $d2          MNB s avss $rail_p      MNB g nb $e1
    MN5 d vpc $d1         MN5 s avss $rail_p      MN5 g nb $e1
    MNCB d vnc $d2        MNCB s avss $rail_p     MNCB g vnc $e2
    MNR d release $d2     MNR s avss $rail_p      MNR g sense $e2
    MNHD d hold $d3       MNHD s hold_tail $d4    MNHD g release $e3
    MNHT d hold_tail $d4  MNHT s avss $rail_p     MNHT g nb $e1
    MPHU d avdd $rail_bottom  MPHU s sense @-53.25
}]
foreach k {1 2 3 4} {
    lappend hooks MNT_$k d e $d1 MNT_$k s avss $rail_p MNT_$k g nb $e1
}
foreach k {1 2} {
    lappend hooks MNHB_$k d sense_low $d1 MNHB_$k s avss $rail_p MNHB_$k g nb $e1
}
foreach {name which net level} $hooks {
    if {[string index $level 0] eq "@"} {
        hook $name $which $net [string range $level 1 end] 0
    } else {
        hook $name $which $net $level
    }
}

# wells and taps: p+ rails to avss outside the wells, n+ rails to avdd in them
foreach well {{9.48 -25.9 44.64 25.9} {9.48 -37.82 63.6 -25.9} {0.53 -54.72 102.45 -51.78}} {
    paint_box nwell {*}$well
}
set band_taps {p 1.0 8.86  n 10.1 44.02  p 45.26 113.6}
set taps [list $rail_top $band_taps 0 $band_taps -$rail_top $band_taps \
    $rail_n {n 10.1 62.95} $rail_p {p 1.0 113.6} $rail_bottom {n 1.15 100.8}]
foreach {y segments} $taps {
    foreach {kind x1 x2} $segments {
        paint_box hv${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        paint_box metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
        paint_box hv${kind}sc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    }
}

# the vcg replica's npn: base and collector joined beside the emitter,
# which meets the e spine through the cell's own metal2
set qx 4.5
set qy -46.48
box $qx $qy $qx $qy
getcell npn13G2 0 child 0 0 parent $qx $qy
identify QD
paint_box metal1 [expr {$qx + 0.8}] [expr {$qy - 1.26}] [expr {$qx + 1.8}] [expr {$qy - 1.02}]
paint_box metal1 [expr {$qx + 0.8}] [expr {$qy + 1.01}] [expr {$qx + 1.8}] [expr {$qy + 1.25}]
paint_box metal1 [expr {$qx + 1.5}] [expr {$qy - 1.26}] [expr {$qx + 1.8}] $d4
via [expr {$qx + 1.65}] $d4 metal1 metal2
dict lappend tracks "vcgy $d4" [expr {$qx + 1.65}]
paint_box metal3 3.1 [expr {$qy - 0.15}] [expr {$qx + 0.1}] [expr {$qy + 0.15}]
square via2 $qx $qy 0.1

# capacitors: each plate reaches metal3 through a stack beside the cap,
# the top plate through a tab of metal6 down to an island of metal5
proc riser {x y} {
    square {metal3 metal4 metal5} $x $y 0.25
    square {via3 via4} $x $y 0.1
}

proc mim {name w x y top_y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def 0 child 0 0 parent $x $y
    identify $name
    paint_box metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$top_y - 0.7}]
    square metal5 $x $top_y 0.6
    square via5 $x $top_y 0.31
    riser $x $top_y
}

mim CHD 5 95.0 -31.0 -35.2
mim CHS 7 95.0 -45.5 -50.8
paint_box metal5 98.0 -31.5 113.45 -30.5
riser 113.2 -31.0
paint_box metal5 99.0 -46.0 101.93 -45.0
riser 101.68 -45.5

# the pull-up's gate reaches the avss spine on metal2
via 100.9 -52.18 metal1 metal2
dict lappend tracks "avss -52.18" 100.9

# spines over the band and the strip, and jumpers in the strip; gates meet
# theirs at landings, and a spine that leaves the band crosses all of it
set spine_top 24.5
set band_rails [list $rail_top 0 -$rail_top]
spine e         3.1    $qy 3.6 [list $d1]
spine avss      4.1    $rail_p $rail_top [list {*}$band_rails $rail_p]
spine hold      5.0    $u3 $gates [list $u3] [list $gates -$gates]
spine vcg       8.0    $e1 $gates [list $u1 $d2 $e1] [list $gates -$gates]
spine avdd      12.5   $bottom $rail_top [list {*}$band_rails $rail_n $rail_bottom]
spine fp        24.6   -23.4 24.0 {24.0 2.1 -0.9 -23.4}
spine ibias     25.92  $bottom $spine_top [list $g $u1] [list $gates -$gates]
spine fn        27.2   -24.0 23.4 {23.4 0.9 -2.1 -24.0}
spine nb        30.5   $e1 $u2 [list $u2 $d2 $e1]
spine avdd      38.5   $rail_n $rail_top [list {*}$band_rails $rail_n]
spine vpc       43.18  $d1 $gates [list $g $u2 $d1] [list $gates -$gates]
spine vnc       46.2   $e2 $gates [list $u1 $d2 $e2] [list $gates -$gates]
spine cmc       51.98  -$gates 25.9 {} [list $gates -$gates]
spine sense     59.66  $e2 $g [list $u4 $e2] [list $g]
spine release   62.165 $e3 $g [list $u2 $d2 $e3] [list $g]
spine hold      64.0   $d3 $u3 [list $u3 $d3]
spine bn        68.6   $g $spine_top {-3.3} [list $g]
spine bp        80.5   $g $spine_top {3.3} [list $g]
spine sinkn     82.5   -23.4 24.0 {24.0 1.5 -0.9 -23.4}
spine nb        84.74  $e1 $spine_top [list $gates -$gates $e1]
spine sense_low 86.0   $d1 $u1 [list $u1 $d1]
spine sinkp     87.0   -24.0 23.4 {23.4 0.9 -1.5 -24.0}
spine hold      95.0   $d3 -35.2 [list $d3]
spine avdd      95.0   $rail_bottom -50.8 {} [list $rail_bottom]
spine sense     101.68 -53.25 -45.5 [list $e2] {-53.25}
spine avss      113.2  $bottom $rail_top [list {*}$band_rails $rail_p -52.18]

# pads: the ring's nets on the left edge, cmc on top, the rest on the
# right and bottom edges
paint_box metal3 0.5 -0.15 3.1 0.15
pad e metal3 0.5 0
foreach {net x level y edge} {
    bp   1.5   3.3  3.3 0.5     cp   2.3   1.5  5.3 0.5
    bn   1.5  -3.3 -3.3 0.5     cn   2.3  -1.5 -5.3 0.5
    fp   114.5 2.1  3.0 115.5   outn 113.9 2.7  5.0 115.5
    fn   114.5 -2.1 -3.0 115.5  outp 113.9 -2.7 -5.0 115.5
} {
    spine $net $x $level $y [list $level]
    paint_box metal3 $edge [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    pad $net metal3 $edge $y
}
pad cmc metal3 51.98 25.4
foreach {net x} {avdd 12.5 ibias 25.92 avss 113.2} {
    pad $net metal3 $x [expr {$bottom + 0.5}]
}

# a track in the band spans the same length as its mirror image, so that
# both sides of the pair see the same wiring
foreach key [dict keys $tracks] {
    lassign $key net level
    set xs [dict get $tracks $key]
    set partner "[other_side $net] [expr {-$level}]"
    if {abs($level) < $rail_top && [dict exists $tracks $partner]} {
        lappend xs {*}[dict get $tracks $partner]
    }
    set xs [lsort -real $xs]
    paint_box metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$level - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$level + 0.15}]
}

drc on
select top cell
drc check
drc catchup
drc count total
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lrange $boxes 0 2]"
}

select top cell
puts "folded_cascode bbox [box values]"
gds write $::env(GDS_OUT)
quit -noprompt
