swale_quad transconductance into shorted outputs for the model

.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

eservo servo 0 outn outp 1
rservo servo vhold 1e9
cservo vhold 0 1
vac vstep vhold dc 0 ac 1

* each output held at its own operating point by a large capacitor, so the
* output current is the short-circuit current above 1 Hz
vshort_p outp short_p 0
cshort_p short_p 0 1
vshort_n outn short_n 0
cshort_n short_n 0 1

.control
set num_threads=1
op
ac dec 20 10 1g
let gm = i(vshort_p) - i(vshort_n)
set wr_vecnames
set wr_singlescale
wrdata transconductance.txt real(gm) imag(gm)
.endc
.end
