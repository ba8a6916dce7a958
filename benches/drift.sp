swale_quad offset drift after a 27 C trim

.param vdd=3.3 vddd=1.2
.param code=128 round_on=1 short_on=1 reset_on=0 strobe_on=0 servo_gain=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include benches/fixture.inc

* the servo is off during the search and then holds the output differential at zero
eservo servo 0 outn outp {servo_gain}
rservo servo vstep 1e9
cservo vstep 0 1

.control
set num_threads=1
option temp=27

* trim search by operating points, inputs shorted, rounding unit on
let code = 0
let weight = 128
while weight > 0.5
  let trial = code + weight
  alterparam code = $&trial
  reset
  op
  if v(outp) > v(outn)
    let code = trial
  end
  let weight = weight / 2
end
echo "drift_code = $&code"

* the held code: inputs free, rounding off
alterparam code = $&code
alterparam short_on = 0
alterparam round_on = 0
alterparam servo_gain = 1
reset
op
let offset_27 = -v(vstep) * 1e6
echo "drift_offset_27_uv = $&offset_27"
option temp=-40
op
let offset_cold = -v(vstep) * 1e6
echo "drift_offset_cold_uv = $&offset_cold"
option temp=125
op
let offset_hot = -v(vstep) * 1e6
echo "drift_offset_hot_uv = $&offset_hot"
.endc
.end
