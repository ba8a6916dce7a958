swale_quad level shifters up and down

.param vdd=3.3 vddd=1.2
.csparam half_low={vddd / 2}
.csparam half_high={vdd / 2}
.csparam supply={vdd}
.options method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* logic side: a kit buffer drives level_up, as in the top level
vlogic logic_source 0 pulse(0 {vddd} 1u 1n 1n 2u 4u)
rlogic logic_source logic 50
xbuf logic_buf logic dvdd 0 sg13g2_buf_1
xup logic_buf up dvdd avdd 0 level_up
* the DAC's switch drivers and the wire
cup up 0 50f

* analog side: an avdd inverter drives level_down, as the comparator does
vanalog analog_source 0 pulse(0 {vdd} 1u 1n 1n 2u 4u)
ranalog analog_source analog 50
xinvp analog_b analog avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xinvn analog_b analog 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdown analog_b down dvdd 0 level_down
* the logic's input bridge and the wire
cdown down 0 5f

.control
set num_threads=1
save logic up analog_b down
tran 0.1n 9u 0 5n
meas tran up_rise trig v(logic) val=$&half_low rise=2 targ v(up) val=$&half_high rise=2
meas tran up_fall trig v(logic) val=$&half_low fall=2 targ v(up) val=$&half_high fall=2
meas tran down_rise trig v(analog_b) val=$&half_high rise=2 targ v(down) val=$&half_low rise=2
meas tran down_fall trig v(analog_b) val=$&half_high fall=2 targ v(down) val=$&half_low fall=2
meas tran up_high min v(up) from=5.5u to=6.5u
meas tran up_low max v(up) from=7.5u to=8.5u
let up_delay_ns = max(up_rise, up_fall) * 1e9
let down_delay_ns = max(down_rise, down_fall) * 1e9
let up_swing_pct = (up_high - up_low) / supply * 100
echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "up_swing_pct = $&up_swing_pct"
.endc
.end
