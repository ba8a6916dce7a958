load level_down -silent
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

# metal squares first and the cuts last, so that each cut keeps its enclosure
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

# a device from the kit's generator with its diffusion edge on the channel
# side at y: pmos above the channel with the gate contact on top, nmos below
# with the gate contact underneath, the drain on the left
# (the generator's origin sits 0.095 um off the diffusion's centre, toward
# the gate contact)
proc mos {name type w l xc edge} {
    global devices
    set turn [expr {$type eq "pmos" ? 1 : -1}]
    set y [expr {$edge + $turn * $w / 2.0}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def [expr {$turn > 0 ? "0" : "v"}] child 0 0 parent $xc [expr {$y + 0.095 * $turn}]
    identify $name
    dict set devices $name [list $xc $y $w $l $turn]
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

# metal1 from a terminal to a level, with a via up to metal2 there unless
# the level is a tap rail
proc hook {name which level {landing 1}} {
    global devices
    lassign [dict get $devices $name] x y w l turn
    set tx [terminal_x $name $which]
    if {$which eq "g"} {
        paint_box metal1 [expr {$tx - 0.15}] [expr {$y + $turn * ($w / 2.0 + 0.14)}] \
            [expr {$tx + 0.15}] $level
    } else {
        paint_box metal1 [expr {$tx - 0.13}] $y [expr {$tx + 0.13}] $level
    }
    if {$landing} {
        via $tx $level metal1 metal2
    }
    return $tx
}

proc track {level x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.15}] [expr {$level - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$level + 0.15}]
}

proc spine {x levels} {
    paint_box metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$levels] \
        [expr {$x + 0.15}] [tcl::mathfunc::max {*}$levels]
    foreach y $levels {
        via $x $y metal2 metal3
    }
}

proc tap {kind x1 x2 y} {
    paint_box hv${kind}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_box metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    paint_box hv${kind}sc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
}

proc pad {net layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

set devices {}

# levels, bottom up: nmos gate tracks, nmos row, the channel with its drain
# landings and tap rails, pmos row, pmos gate tracks
lassign {0.6 1.2} e_mid e_in
set row_n 3.2
set land_n 3.95
set rail_p 4.85
set well_bottom 5.83
set rail_n 6.75
set land_p 7.65
set row_p 8.4
set middle [expr {($land_n + $land_p) / 2.0}]
lassign {11.4 12.0} g_in g_mid
set well_top 11.02

# two inverters at dvdd
set x_in 0.6
set x_first 2.2
set x_second 4.2
mos MP1 pmos 2 0.45 $x_first $row_p
mos MN1 nmos 1 0.45 $x_first $row_n
mos MP2 pmos 2 0.45 $x_second $row_p
mos MN2 nmos 1 0.45 $x_second $row_n

# drains meet across the channel on metal2
set drain_x {}
foreach {upper lower net} {MP1 MN1 mid MP2 MN2 out} {
    set x [hook $upper d $land_p]
    hook $lower d $land_n
    paint_box metal2 [expr {$x - 0.15}] $land_n [expr {$x + 0.15}] $land_p
    dict set drain_x $net $x
}

# sources on the rails
foreach name {MP1 MP2} {
    hook $name s $rail_n 0
}
foreach name {MN1 MN2} {
    hook $name s $rail_p 0
}

# gates on their tracks; the spines carry each net across the rows
foreach {name level} [list MP1 $g_in MP2 $g_mid MN1 $e_in MN2 $e_mid] {
    hook $name g $level
}
track $g_in $x_in $x_first
track $e_in $x_in $x_first
spine $x_in [list $e_in $g_in]

set x [dict get $drain_x mid]
track $g_mid $x $x_second
track $e_mid $x $x_second
spine $x [list $e_mid $middle $g_mid]

# well and taps
paint_box nwell 0.9 $well_bottom 5.7 $well_top
tap n 1.52 5.08 $rail_n
tap p 0.9 5.7 $rail_p

# ports: the rails, in on its spine and out on the right edge
set x [dict get $drain_x out]
via $x $middle metal2 metal3
paint_box metal3 $x [expr {$middle - 0.15}] 6.2 [expr {$middle + 0.15}]
pad out metal3 5.6 [expr {$middle - 0.3}] 6.2 [expr {$middle + 0.3}]
pad in metal3 0.3 [expr {$middle - 0.3}] 0.9 [expr {$middle + 0.3}]
pad dvdd metal1 1.62 [expr {$rail_n - 0.15}] 4.98 [expr {$rail_n + 0.15}]
pad avss metal1 1.0 [expr {$rail_p - 0.15}] 5.6 [expr {$rail_p + 0.15}]

drc on
select top cell
drc check
drc catchup
drc count total
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lrange $boxes 0 2]"
}

select top cell
puts "level_down bbox [box values]"
gds write $::env(GDS_OUT)
quit -noprompt
