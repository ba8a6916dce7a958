trim_dac balance and rounding step

.param vdd=3.3
.param code=0 round_on=0 rsource=2k

xdut fp fn code0 code1 code2 code3 code4 code5 code6 code7 round ibias avdd avss trim_dac

vavdd avdd 0 {vdd}
vavss avss 0 0

* reference sink, ptat
bref ibias 0 i=2u*(temper+273.15)/300.15

* folding nodes held at their level, each through its own source
vfp fp 0 {vdd - 0.5}
vfn fn 0 {vdd - 0.5}

* code and round at the avdd level
vcode0 drive0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 drive1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 drive2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 drive3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 drive4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 drive5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode6 drive6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vcode7 drive7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
vround driver 0 {vdd * round_on}
rcode0 drive0 code0 {rsource}
rcode1 drive1 code1 {rsource}
rcode2 drive2 code2 {rsource}
rcode3 drive3 code3 {rsource}
rcode4 drive4 code4 {rsource}
rcode5 drive5 code5 {rsource}
rcode6 drive6 code6 {rsource}
rcode7 drive7 code7 {rsource}
rround driver round {rsource}

.control
set num_threads=1

* differential current at codes 0, 255 and 128 with round off, 128 with round
* on, and 127 with round off
compose codes values 0 255 128 128 127
compose rounds values 0 0 0 1 0
let diff = vector(5)
let n = 0
while n < 5
  let code_now = codes[n]
  let round_now = rounds[n]
  alterparam code = $&code_now
  alterparam round_on = $&round_now
  reset
  op
  let diff[n] = i(vfp) - i(vfn)
  let n = n + 1
end
setplot const

* code 0 leaves 256 units on fn and code 255 puts 255 less the fixed one on fp
let unit = (diff[1] - diff[0]) / 510
let unit_na = unit * 1e9
let balance_signed_units = diff[2] / unit
let balance_units = abs(balance_signed_units)
let round_units = (diff[2] - diff[3]) / unit
let midscale_steps = (diff[2] - diff[4]) / (2 * unit)
let code0_units = diff[0] / unit
let code255_units = diff[1] / unit
echo "unit_na = $&unit_na"
echo "balance_units = $&balance_units"
echo "balance_signed_units = $&balance_signed_units"
echo "round_units = $&round_units"
echo "midscale_steps = $&midscale_steps"
echo "code0_units = $&code0_units"
echo "code255_units = $&code255_units"
.endc
.end
