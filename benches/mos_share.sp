swale_quad offset before trim with the npn13G2 mismatch off

.param vdd=3.3 vddd=1.2
.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

* the servo holds the output differential at zero through the bridge
eservo servo 0 outn outp 1
rservo servo vstep 1e9
cservo vstep 0 1

.control
set num_threads=1

* every npn13G2 at its nominal area, so the offset left is the MOS share; the
* kit then skips the npn draws, so the MOS draws differ from the same seed's
* calibration run, and the figure is a sample of the share in its own right
alterparam npn13G2 mm_ok = 0
reset
op
let mos_signed_uv = -v(vstep) * 1e6
let mos_uv = abs(mos_signed_uv)
echo "mos_signed_uv = $&mos_signed_uv"
echo "mos_uv = $&mos_uv"
.endc
.end
