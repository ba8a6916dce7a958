swale_quad ready threshold on a slow supply ramp

.param vdd=3.3 vddd=1.2 ramp_us=2000 low=2.0
.csparam t_top={ramp_us * 1u}
.csparam t_stop={(2 * ramp_us + 100) * 1u}
.csparam t_max={ramp_us * 1n}
.csparam half={vddd / 2}
.options method=gear reltol=1e-4

* avdd up to the corner's supply, held, then down to 2 V at the same rate
vavdd avdd 0 pwl(0 0 {ramp_us * 1u} {vdd} {(ramp_us + 100) * 1u} {vdd} {(2 * ramp_us + 100) * 1u} {low})
vdvdd dvdd 0 {vddd}
vvref vref_source 0 1.2
rvref vref_source vref 1k

xref avdd 0 vref ibias_fc ibias_cm ibias_dac ready_hv ptat_reference
xdown ready_hv ready dvdd 0 level_down
cready ready 0 5f

* bias inputs of the folded cascode, the cmfb and the trim DAC
xload_fc ibias_fc ibias_fc avdd avdd sg13_hv_pmos w=6.4u l=8u ng=1 m=1
xload_cm ibias_cm ibias_cm avdd avdd sg13_hv_pmos w=6.4u l=8u ng=1 m=1
xload_dac ibias_dac ibias_dac avdd avdd sg13_hv_pmos w=80u l=50u ng=40 m=1

.control
set num_threads=1
save avdd ready
tran 10n $&t_stop 0 $&t_max
meas tran t_rise when v(ready)=$&half rise=1
meas tran t_fall when v(ready)=$&half fall=1
meas tran rise_v find v(avdd) at=$&t_rise
meas tran fall_v find v(avdd) at=$&t_fall
let hysteresis_mv = (rise_v - fall_v) * 1000
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
