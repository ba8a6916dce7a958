load level_up -silent
drc off

source $::env(ROOT)/layout/common/mos_rows.tcl

# levels, bottom up: nmos gate tracks, nmos row, the channel with its drain
# landings and tap rails, pmos row, pmos gate tracks
lassign {0.6 1.2 1.8} e_setb e_inb e_in
set row_n 8.8
set land_n 9.55
set rail_p 10.45
set well_bottom 11.43
set rail_n 12.35
set land_p 13.25
set row_p 14.0
set middle [expr {($land_n + $land_p) / 2.0}]
lassign {17.0 17.6} g_setb g_set
set well_top 16.62

# columns: the input inverter at dvdd, the latch halves mirrored about the
# axis between their drains, and the output inverter
set x_in 0.6
set x_inv 2.2
set x_axis 11.34
set x_out 17.8
mos MPI pmos 2 0.45 $x_inv $row_p 0
mos MNI nmos 1 0.45 $x_inv $row_n 0
mos MP1 pmos 0.5 4 [expr {$x_axis - 0.65 - 2.19}] $row_p 1
mos MN1 nmos 6 0.45 [expr {$x_axis - 0.65 - 0.415}] $row_n 1
mos MP2 pmos 0.5 4 [expr {$x_axis + 0.65 + 2.19}] $row_p 0
mos MN2 nmos 6 0.45 [expr {$x_axis + 0.65 + 0.415}] $row_n 0
mos MPO pmos 2 0.45 $x_out $row_p 0
mos MNO nmos 1 0.45 $x_out $row_n 0

# drains meet across the channel on metal2
set drain_x {}
foreach {upper lower net} {MPI MNI inb MP1 MN1 setb MP2 MN2 set MPO MNO out} {
    set x [hook $upper d $land_p]
    hook $lower d $land_n
    paint_box metal2 [expr {$x - 0.15}] $land_n [expr {$x + 0.15}] $land_p
    dict set drain_x $net $x
}

# sources on the rails
foreach name {MPI MP1 MP2 MPO} {
    hook $name s $rail_n 0
}
foreach name {MNI MN1 MN2 MNO} {
    hook $name s $rail_p 0
}

# gates on their tracks; the spines carry each net across the rows
foreach {name level} [list MPI $g_setb MP1 $g_set MP2 $g_setb MPO $g_setb \
        MNI $e_in MN1 $e_in MN2 $e_inb MNO $e_setb] {
    hook $name g $level
}
# in shares the lower gate level with setb, left of the latch
track $g_setb $x_in $x_inv
track $e_in $x_in [terminal_x MN1 g]
spine $x_in [list $e_in $g_setb]

set x [dict get $drain_x inb]
track $e_inb $x [terminal_x MN2 g]
spine $x [list $e_inb $middle]

set x [dict get $drain_x setb]
track $g_setb $x $x_out
track $e_setb $x $x_out
spine $x [list $e_setb $middle $g_setb]

set x [dict get $drain_x set]
track $g_set [terminal_x MP1 g] $x
spine $x [list $middle $g_set]

# wells and taps: dvdd for the input inverter, avdd for the latch and the
# output inverter, 1.8 um of p-well between them
paint_box nwell 0.9 $well_bottom 3.5 $well_top
paint_box nwell 5.3 $well_bottom 19.1 $well_top
tap n 1.52 2.88 $rail_n
tap n 5.92 18.48 $rail_n
tap p 0.9 19.1 $rail_p

# ports: the rails, in on its spine and out on the right edge
set x [dict get $drain_x out]
via $x $middle metal2 metal3
paint_box metal3 $x [expr {$middle - 0.15}] 19.6 [expr {$middle + 0.15}]
pad out metal3 19.0 [expr {$middle - 0.3}] 19.6 [expr {$middle + 0.3}]
pad in metal3 0.3 [expr {$middle - 0.3}] 0.9 [expr {$middle + 0.3}]
pad dvdd metal1 1.62 [expr {$rail_n - 0.15}] 2.78 [expr {$rail_n + 0.15}]
pad avdd metal1 6.02 [expr {$rail_n - 0.15}] 18.38 [expr {$rail_n + 0.15}]
pad avss metal1 1.0 [expr {$rail_p - 0.15}] 19.0 [expr {$rail_p + 0.15}]

finish level_up
