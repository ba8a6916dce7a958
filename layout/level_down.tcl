load level_down -silent
drc off

source $::env(ROOT)/layout/common/mos_rows.tcl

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

finish level_down
