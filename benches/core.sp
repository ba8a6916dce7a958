ota_core alone in unity feedback

.param vdd=3.3

vavdd avdd 0 {vdd}

.include benches/core_fixture.inc

* the servo holds the output differential at zero far below the sweep
eservo servo 0 outn outp 1
rservo servo vhold 1e9
cservo vhold 0 1
vac vstep vhold dc 0 ac 1

.control
set num_threads=1
op
ac dec 20 1 1g
let vd = v(outp) - v(outn)
meas ac gain_db find vdb(vd) at=1
meas ac ugbw when vdb(vd)=0
meas ac phase_ugbw find vp(vd) when vdb(vd)=0
let ugbw_mhz = ugbw / 1e6
let pm_deg = 180 + phase_ugbw * 180 / pi
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
