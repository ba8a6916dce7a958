# Drawing procedures shared by the small thick-oxide leaves (cal_switches,
# level_up, level_down): one pmos row above one nmos row, a channel of
# metal2 tracks between them and metal3 spines across. Sourced by each
# leaf's script after it loads its cell; it draws nothing by itself.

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
# with the gate contact underneath; flip puts the drain on the right,
# otherwise it is on the left (the generator's origin sits 0.095 um off the
# diffusion's centre, toward the gate contact)
proc mos {name type w l xc edge {flip 0}} {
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
    set orient [expr {$turn > 0 ? ($flip ? "h" : "0") : ($flip ? "180" : "v")}]
    getcell $def $orient child 0 0 parent $xc [expr {$y + 0.095 * $turn}]
    identify $name
    dict set devices $name [list $xc $y $w $l $turn [expr {$flip ? -1 : 1}]]
}

proc terminal_x {name which} {
    global devices
    lassign [dict get $devices $name] x y w l turn side
    switch $which {
        d {return [expr {$x - $side * ($l / 2.0 + 0.19)}]}
        s {return [expr {$x + $side * ($l / 2.0 + 0.19)}]}
        g {return $x}
    }
}

# metal1 from a terminal to a level, with a via up to metal2 there unless
# the level is a tap rail
proc hook {name which level {landing 1}} {
    global devices
    lassign [dict get $devices $name] x y w l turn side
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

# a metal3 spine landing on metal2 at each level, or on metal1 at a rail
proc spine {x levels {rails {}}} {
    set all [concat $levels $rails]
    paint_box metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$all] \
        [expr {$x + 0.15}] [tcl::mathfunc::max {*}$all]
    foreach y $levels {
        via $x $y metal2 metal3
    }
    foreach y $rails {
        via $x $y metal1 metal3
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

# the kit's rules as Magic knows them, printed for the log (the kit's
# KLayout deck run by signoff is the gate), then the GDS
proc finish {cell} {
    drc on
    select top cell
    drc check
    drc catchup
    drc count total
    foreach {why boxes} [drc listall why] {
        puts "drc: $why at [lrange $boxes 0 2]"
    }
    select top cell
    puts "$cell bbox [box values]"
    gds write $::env(GDS_OUT)
    quit -noprompt
}
