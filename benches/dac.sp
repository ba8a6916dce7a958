trim_dac balance and rounding step

.param vdd=3.3
.param code=0 round_on=0 rsource=2k

xdut fp fn code0 code1 code2 code3 code4 code5 round ibias avdd avss trim_dac

vavdd avdd 0 {vdd}
vavss avss 0 0

* reference sink, ptat
bref ibias 0 i=0.5u*(temper+273.15)/300.15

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
vround driver 0 {vdd * round_on}
rcode0 drive0 code0 {rsource}
rcode1 drive1 code1 {rsource}
rcode2 drive2 code2 {rsource}
rcode3 drive3 code3 {rsource}
rcode4 drive4 code4 {rsource}
rcode5 drive5 code5 {rsource}
rround driver round {rsource}

.control
set num_threads=1

* differential current at codes 0, 63 and 32 with round off, then 32 with round on
compose codes values 0 63 32 32
compose rounds values 0 0 0 1
let diff = vector(4)
let n = 0
while n < 4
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

let unit = (diff[1] - diff[0]) / 126
let unit_na = unit * 1e9
let balance_signed_units = diff[2] / unit
let balance_units = abs(balance_signed_units)
let round_units = (diff[2] - diff[3]) / unit
let code0_units = diff[0] / unit
let code63_units = diff[1] / unit
echo "unit_na = $&unit_na"
echo "balance_units = $&balance_units"
echo "balance_signed_units = $&balance_signed_units"
echo "round_units = $&round_units"
echo "code0_units = $&code0_units"
echo "code63_units = $&code63_units"
.endc
.end
