load cal_switches -silent
drc off

source $::env(ROOT)/layout/common/mos_rows.tcl

# levels, bottom up: nmos gate tracks, nmos row, the channel with its
# landings and tap rails, pmos row, pmos gate tracks
lassign {0.6 1.2} e_outer e_inner
set row_n 6.2
set land_n 6.95
set rail_p 7.85
set well_bottom 8.83
set rail_n 9.75
set land_p 10.65
set row_p 11.4
set middle [expr {($land_n + $land_p) / 2.0}]
lassign {20.4 21.0} g_outer g_inner
set well_top 20.02

# the base paths mirror each other about the axis: the inp switch on the
# left, the always-on inn switch on the right and the short between them
set axis 7.0
set offset 2.6
set x_short 0.6
set x_short_inverter 2.2
set x_avss 11.4
set x_avdd 12.2
set x_reset 13.0
set x_reset_inverter 14.6
set x_output 16.6
mos MPI1 pmos 2 0.45 $x_short_inverter $row_p 0
mos MNI1 nmos 1 0.45 $x_short_inverter $row_n 0
mos MPS1 pmos 8 0.45 [expr {$axis - $offset}] $row_p 0
mos MNS1 nmos 4 0.45 [expr {$axis - $offset}] $row_n 0
mos MPS3 pmos 8 0.45 $axis $row_p 0
mos MNS3 nmos 4 0.45 $axis $row_n 0
mos MPS2 pmos 8 0.45 [expr {$axis + $offset}] $row_p 1
mos MNS2 nmos 4 0.45 [expr {$axis + $offset}] $row_n 1
mos MPI2 pmos 2 0.45 $x_reset_inverter $row_p 0
mos MNI2 nmos 1 0.45 $x_reset_inverter $row_n 0
mos MPR pmos 1 0.45 $x_output $row_p 1
mos MNR nmos 1 0.45 $x_output $row_n 0

# each column's terminals meet across the channel on metal2
set joins {}
foreach {upper lower pairs} {
    MPI1 MNI1 {d d shortb}
    MPS1 MNS1 {d d inp s s bp}
    MPS3 MNS3 {d d bp s s bn}
    MPS2 MNS2 {s s bn d d inn}
    MPI2 MNI2 {d d resetb}
    MPR MNR {s d outp d s outn}
} {
    foreach {which_upper which_lower net} $pairs {
        set x [hook $upper $which_upper $land_p]
        hook $lower $which_lower $land_n
        paint_box metal2 [expr {$x - 0.15}] $land_n [expr {$x + 0.15}] $land_p
        dict lappend joins $net $x
    }
}
foreach net {bp bn} {
    lassign [dict get $joins $net] x1 x2
    track $middle $x1 $x2
}

# inverter sources on the rails
foreach name {MPI1 MPI2} {
    hook $name s $rail_n 0
}
foreach name {MNI1 MNI2} {
    hook $name s $rail_p 0
}

# gates on their tracks; the two outer switches take mirrored levels
foreach {name level} [list MPI1 $g_outer MPS1 $g_outer MPS3 $g_inner MPS2 $g_outer \
        MPI2 $g_outer MPR $g_inner MNI1 $e_inner MNS1 $e_outer MNS3 $e_inner \
        MNS2 $e_outer MNI2 $e_inner MNR $e_inner] {
    hook $name g $level
}
set x_shortb [dict get $joins shortb]
set x_resetb [dict get $joins resetb]
track $g_outer $x_short [expr {$axis - $offset}]
track $e_inner $x_short $axis
spine $x_short [list $e_inner $g_outer]
track $g_inner $x_shortb $axis
track $e_outer $x_shortb [expr {$axis - $offset}]
spine $x_shortb [list $e_outer $middle $g_inner]
track $g_outer [expr {$axis + $offset}] $x_avss
spine $x_avss [list $g_outer] [list $rail_p]
track $e_outer [expr {$axis + $offset}] $x_avdd
spine $x_avdd [list $e_outer] [list $rail_n]
track $g_outer $x_reset $x_reset_inverter
track $e_inner $x_reset $x_output
spine $x_reset [list $e_inner $g_outer]
track $g_inner $x_resetb $x_output
spine $x_resetb [list $middle $g_inner]

# one well on avdd, and taps
paint_box nwell 0.9 $well_bottom 18.0 $well_top
tap n 1.52 17.38 $rail_n
tap p 0.9 18.0 $rail_p

# ports: the switch terminals in the channel, the controls on their spines
foreach net {inp inn outp outn} {
    set x [dict get $joins $net]
    pad $net metal2 [expr {$x - 0.15}] [expr {$middle - 0.3}] [expr {$x + 0.15}] [expr {$middle + 0.3}]
}
foreach net {bp bn} {
    set x [expr {([lindex [dict get $joins $net] 0] + [lindex [dict get $joins $net] 1]) / 2.0}]
    pad $net metal2 [expr {$x - 0.3}] [expr {$middle - 0.15}] [expr {$x + 0.3}] [expr {$middle + 0.15}]
}
pad short metal3 [expr {$x_short - 0.3}] [expr {$middle - 0.3}] [expr {$x_short + 0.3}] [expr {$middle + 0.3}]
pad reset metal3 [expr {$x_reset - 0.3}] [expr {$middle - 0.3}] [expr {$x_reset + 0.3}] [expr {$middle + 0.3}]
pad avdd metal1 1.62 [expr {$rail_n - 0.15}] 17.28 [expr {$rail_n + 0.15}]
pad avss metal1 1.0 [expr {$rail_p - 0.15}] 17.9 [expr {$rail_p + 0.15}]

finish cal_switches
