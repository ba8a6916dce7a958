swale_quad differential loop gain

.param vdd=3.3 vddd=1.2
.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

* unity feedback for the operating point only: the servo holds the output
* differential at zero through a pole far below the sweep
eservo servo 0 outn outp 1
rservo servo vhold 1e9
cservo vhold 0 1
vac vstep vhold dc 0 ac 1

.control
set num_threads=1
op
set width=1000
show n : vds > vds_table.txt
let cm_offset_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1000
let cm_error_mv = abs(cm_offset_mv)
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_error_mv = $&cm_error_mv"
ac dec 20 1 1g
let vd = v(outp) - v(outn)
meas ac dc_gain find vdb(vd) at=1
meas ac ugbw when vdb(vd)=0
meas ac phase_ugbw find vp(vd) when vdb(vd)=0
let ugbw_mhz = ugbw / 1e6
let pm_deg = 180 + phase_ugbw * 180 / pi
echo "gain_db = $&dc_gain"
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"

* the curve for the datasheet
let gain_curve_db = vdb(vd)
let phase_curve_deg = 180 / pi * cph(vd)
set wr_vecnames
set wr_singlescale
wrdata ac_response.txt gain_curve_db phase_curve_deg
.endc
.end
