level_up block bench
.param vdd=3.3 vddd=1.2
.csparam half_low={vddd / 2}
.csparam half_high={vdd / 2}

.lib cornerMOShv.lib mos_tt
.include build/xschem/level_up.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* a kit buffer at dvdd drives the cell, as in the top level
vlogic logic_source 0 pulse(0 {vddd} 1u 1n 1n 2u 4u)
rlogic logic_source logic 50
xbuf in logic dvdd 0 sg13g2_buf_1
xdut in out dvdd avdd 0 level_up

* the DAC's switch drivers and the wire
cload out 0 50f

.options method=gear reltol=1e-4
.tran 0.1n 9u 0 5n

.control
set num_threads=1
save in out
run
meas tran rise_delay trig v(in) val=$&half_low rise=2 targ v(out) val=$&half_high rise=2
meas tran fall_delay trig v(in) val=$&half_low fall=2 targ v(out) val=$&half_high fall=2
let delay_ns = max(rise_delay, fall_delay) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
