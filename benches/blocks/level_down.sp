level_down block bench
.param vdd=3.3 vddd=1.2
.csparam half_low={vddd / 2}
.csparam half_high={vdd / 2}

.lib cornerMOShv.lib mos_tt
.include build/xschem/level_down.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* an avdd inverter drives the cell, as the comparator and the reference do
vanalog analog_source 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
ranalog analog_source analog 50
xinvp in analog avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xinvn in analog 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdut in out dvdd 0 level_down

* the logic's input bridge and the wire
cload out 0 5f

.options method=gear reltol=1e-4
.tran 0.1n 9u 0 5n

.control
set num_threads=1
save in out
run
meas tran rise_delay trig v(in) val=$&half_high rise=2 targ v(out) val=$&half_low rise=2
meas tran fall_delay trig v(in) val=$&half_high fall=2 targ v(out) val=$&half_low fall=2
let delay_ns = max(rise_delay, fall_delay) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
