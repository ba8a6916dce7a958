swale_quad open loop, output impedance, noise and trim step for the model

.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

* the servo holds the output differential at zero far below the sweep, so
* v(vhold) is the input that cancels the offset
eservo servo 0 outn outp 1
rservo servo vhold 1e9
cservo vhold 0 1
vac vstep vhold dc 0 ac 1

* test currents into the outputs, opposite in sign, for the output impedance
iout_p 0 outp dc 0 ac 0
iout_n 0 outn dc 0 ac 0

.control
set num_threads=1
op
let hold_code128_v = v(vhold)
echo "hold_code128_v = $&hold_code128_v"

* transistor loop gain
ac dec 20 1 1g
let vd = v(outp) - v(outn)
meas ac gain_db find vdb(vd) at=1
meas ac ugbw when vdb(vd)=0
meas ac phase_ugbw find vp(vd) when vdb(vd)=0
let ugbw_hz = ugbw
let pm_deg = 180 + phase_ugbw * 180 / pi
echo "transistor_gain_db = $&gain_db"
echo "transistor_ugbw_hz = $&ugbw_hz"
echo "transistor_pm_deg = $&pm_deg"

* one output's differential-mode impedance, from opposite test currents
alter @vac[acmag] = 0
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = -1
ac dec 10 1m 1meg
let z_out = (v(outp) - v(outn)) / 2
let g_out = real(1 / z_out)
let b_out = imag(1 / z_out)
meas ac conductance find g_out at=1m
meas ac susceptance find b_out at=100k
let ro_ohm = 1 / conductance
let c_total_f = susceptance / (2 * pi * 100k)
echo "ro_ohm = $&ro_ohm"
echo "c_total_f = $&c_total_f"

* input noise
alter @vac[acmag] = 1
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0
noise v(outp, outn) vac lin 1 10k 10k 1
let en_v = inoise_spectrum
echo "en_v = $&en_v"

* one code step at the input, from the servo's hold voltage
alterparam code=129
reset
op
let hold_code129_v = v(vhold)
echo "hold_code129_v = $&hold_code129_v"
.endc
.end
