trim_dac block bench
.param vdd=3.3
.param period=2u edge=20n rsource=2k
.include build/xschem/trim_dac.spice

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

xdut fp fn code0 code1 code2 code3 code4 code5 round ibias avdd avss trim_dac

vavdd avdd 0 {vdd}
vavss avss 0 0

* reference sink, ptat
bref ibias 0 i=0.5u*(temper+273.15)/300.15

* folding nodes, held together
vbase base 0 {vdd-0.5}
vfp fp base 0
efn fn 0 fp 0 1

* binary count, once with round off and once with round on
vcode0 drive0 0 pulse(0 {vdd} {period} {edge} {edge} {period-edge} {2*period})
vcode1 drive1 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {4*period})
vcode2 drive2 0 pulse(0 {vdd} {4*period} {edge} {edge} {4*period-edge} {8*period})
vcode3 drive3 0 pulse(0 {vdd} {8*period} {edge} {edge} {8*period-edge} {16*period})
vcode4 drive4 0 pulse(0 {vdd} {16*period} {edge} {edge} {16*period-edge} {32*period})
vcode5 drive5 0 pulse(0 {vdd} {32*period} {edge} {edge} {32*period-edge} {64*period})
vround driver 0 pwl(0 0 {64*period} 0 {64*period+edge} {vdd})
rcode0 drive0 code0 {rsource}
rcode1 drive1 code1 {rsource}
rcode2 drive2 code2 {rsource}
rcode3 drive3 code3 {rsource}
rcode4 drive4 code4 {rsource}
rcode5 drive5 code5 {rsource}
rround driver round {rsource}

* chgtol is tightened because the unit gates put about 10000 um2 of gate on ibias,
* and with the default the transient stalls at code edges (timestep too small).
.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save i(vfp) i(efn) i(vavdd) v(xdut.tail0) v(xdut.fp_gate0) v(xdut.fn_gate0) v(xdut.tail5) v(xdut.fp_gate5) v(xdut.fn_gate5) v(xdut.tail_round) v(xdut.fn_gate_round) v(xdut.sink_gate_round)
* 128 codes of one period (2 us), 20 samples each
tran 100n 256u 0 50n

* break before make: gate of the less-driven switch of a pair above its source
let margin0 = (v(xdut.fp_gate0) + v(xdut.fn_gate0) + abs(v(xdut.fp_gate0) - v(xdut.fn_gate0)))/2 - v(xdut.tail0)
let margin5 = (v(xdut.fp_gate5) + v(xdut.fn_gate5) + abs(v(xdut.fp_gate5) - v(xdut.fn_gate5)))/2 - v(xdut.tail5)
let marginr = (v(xdut.fn_gate_round) + v(xdut.sink_gate_round) + abs(v(xdut.fn_gate_round) - v(xdut.sink_gate_round)))/2 - v(xdut.tail_round)
let break_margin_v = vecmin(margin0)
if vecmin(margin5) < break_margin_v
  let break_margin_v = vecmin(margin5)
end
if vecmin(marginr) < break_margin_v
  let break_margin_v = vecmin(marginr)
end
echo "break_margin_v = $&break_margin_v"

* sample 100 ns before the end of each code
linearize i(vfp) i(efn) i(vavdd)
let ifp = vector(128)
let ifn = vector(128)
let iavdd = vector(128)
let n = 0
while n < 128
  let index = (n + 1) * 20 - 1
  let ifp[n] = i(vfp)[index]
  let ifn[n] = i(efn)[index]
  let iavdd[n] = -i(vavdd)[index]
  let n = n + 1
end

* with round off the 63 coded units and the fixed unit reach fp and fn
let iu = mean(ifp[0,63] + ifn[0,63]) / 64
let diff = (ifp - ifn) / iu
let step = diff[1,63] - diff[0,62]
let average = (diff[63] - diff[0]) / 63
let error = step / average - 1
let dnl_max = vecmax(abs(error))
let step_mid_err = error[31]
let iu_na = iu * 1e9
let idd_ua = mean(iavdd[64,127]) * 1e6

echo "iu_na = $&iu_na"
let diff_code0_round0 = diff[0]
let diff_code31_round0 = diff[31]
let diff_code32_round0 = diff[32]
let diff_code63_round0 = diff[63]
let diff_code0_round1 = diff[64]
let diff_code31_round1 = diff[95]
let diff_code32_round1 = diff[96]
let diff_code63_round1 = diff[127]
echo "diff_code0_round0 = $&diff_code0_round0"
echo "diff_code31_round0 = $&diff_code31_round0"
echo "diff_code32_round0 = $&diff_code32_round0"
echo "diff_code63_round0 = $&diff_code63_round0"
echo "diff_code0_round1 = $&diff_code0_round1"
echo "diff_code31_round1 = $&diff_code31_round1"
echo "diff_code32_round1 = $&diff_code32_round1"
echo "diff_code63_round1 = $&diff_code63_round1"
echo "dnl_max = $&dnl_max"
echo "step_mid_err = $&step_mid_err"
echo "idd_ua = $&idd_ua"

* folding-node range, static at code 0 with round off
dc vfp -0.3 0.15 0.05
let total = i(vfp) + i(efn)
let iu_change_pct = abs(total[9] - total[0]) / total[6] * 100
echo "iu_change_pct = $&iu_change_pct"
.endc
.end
