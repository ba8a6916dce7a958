comparator block bench
.param vdd=3.3 vddd=1.2

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include build/xschem/comparator.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* strobe from level_up, 20 ns edges, one decision every 4 us
vstrobe strobe_src 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
rstrobe strobe_src strobe 1k

* ota outputs as common mode plus and minus half the difference, stepped early in each reset phase
* decision   0     1     2      3      4        5        6        7        8      9      10     11
* vdiff      +1 V  -1 V  +1 mV  -1 mV  -0.1 mV  +0.1 mV  +0.1 mV  -0.1 mV  +1 mV  -1 mV  +1 mV  -1 mV
* cm         1.2 V                                                          0.8 V         1.6 V
* the 0.1 mV cases are taken both after the opposite decision and after the same one,
* so that a state-dependent offset shows
vcm cm 0 pwl(0 1.2 32.1u 1.2 32.12u 0.8 40.1u 0.8 40.12u 1.6)
vhalfp inp_src cm pwl(0 0.5 4.1u 0.5 4.12u -0.5 8.1u -0.5 8.12u 0.5m 12.1u 0.5m 12.12u -0.5m
+ 16.1u -0.5m 16.12u -50u 20.1u -50u 20.12u 50u 28.1u 50u 28.12u -50u 32.1u -50u 32.12u 0.5m
+ 36.1u 0.5m 36.12u -0.5m 40.1u -0.5m 40.12u 0.5m 44.1u 0.5m 44.12u -0.5m)
ehalfn cm inn_src inp_src cm 1
rsourcep inp_src inp 10k
rsourcen inn_src inn 10k
cloadp inp 0 5p
cloadn inn 0 5p

xdut inp inn strobe decision avdd 0 comparator

* the symmetric operating point leaves the output latch metastable, and its late flip
* disturbs the first evaluation, so every transient starts it at 0
.ic v(xdut.q)=0

* level_down input stage at dvdd
xldn level_out decision 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xldp level_out decision dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
cldout level_out 0 5f

* reltol 1e-4 stops with timestep too small at fast_hot and leaves 0.1 mV near the error band
.options method=gear reltol=1e-5
.tran 1n 48u 0 5n

.control
set num_threads=1
save v(strobe) v(decision) v(avdd) v(inp) v(inn) v(inp_src) v(inn_src) i(vavdd)
run

meas tran supply avg v(avdd) from=1u to=1.5u
let half = supply/2

* read each decision at the end of its strobe, and again just before the next strobe
let expected = 0*vector(12)
let expected[0] = 1
let expected[2] = 1
let expected[5] = 1
let expected[6] = 1
let expected[8] = 1
let expected[10] = 1
let bits = 0*vector(12)
let wrong = 0
let wrong_0p1mv = 0
let hold_errors = 0
let k = 0
repeat 12
  let read_time = 3.95u + 4u*k
  meas tran level find v(decision) at=$&read_time
  let bits[k] = level gt half
  if (k lt 4) | (k gt 7)
    let wrong = wrong + (bits[k] ne expected[k])
  else
    let wrong_0p1mv = wrong_0p1mv + (bits[k] ne expected[k])
  end
  if k lt 11
    let hold_time = 5.99u + 4u*k
    meas tran held find v(decision) at=$&hold_time
    let hold_errors = hold_errors + ((held gt half) ne bits[k])
  end
  let k = k + 1
end

* delay at 1 mV, rising and falling decision
* a mismatch sample that does not toggle here prints no delay
if (bits[2] ne bits[1]) & (bits[3] ne bits[2])
  meas tran strobe_up1 when v(strobe)=$&half rise=1 td=9.9u
  meas tran decision_up when v(decision)=$&half cross=1 td=9.9u
  meas tran strobe_up2 when v(strobe)=$&half rise=1 td=13.9u
  meas tran decision_down when v(decision)=$&half cross=1 td=13.9u
  let delays = vector(2)
  let delays[0] = decision_up - strobe_up1
  let delays[1] = decision_down - strobe_up2
  let delay_ns = 1e9*vecmax(delays)
  echo "delay_ns = $&delay_ns"
end

* static current in the last cycle, strobe low then strobe high after the decision
meas tran idd_low avg i(vavdd) from=45.4u to=45.9u
meas tran idd_high avg i(vavdd) from=47.4u to=47.9u
let idd_static_low_na = -1e9*idd_low
let idd_static_high_na = -1e9*idd_high

* supply charge over one whole decision at +1 mV, both strobe edges
meas tran charge integ i(vavdd) from=9.95u to=12.2u
let charge_pc = -1e12*charge

* kickback charge pushed into each input by the rising strobe of the +1 mV decision
let source_current_p = (v(inp_src) - v(inp))/10k
let source_current_n = (v(inn_src) - v(inn))/10k
meas tran kick_p integ source_current_p from=9.95u to=11.9u
meas tran kick_n integ source_current_n from=9.95u to=11.9u
let kick_p_fc = -1e15*kick_p
let kick_n_fc = -1e15*kick_n
let kick_diff_fc = abs(kick_p_fc - kick_n_fc)

let decision_plus_1v = bits[0]
let decision_minus_1v = bits[1]
let decision_plus_1mv = bits[2]
let decision_minus_1mv = bits[3]
let decision_minus_0p1mv_repeat = bits[4]
let decision_plus_0p1mv = bits[5]
let decision_plus_0p1mv_repeat = bits[6]
let decision_minus_0p1mv = bits[7]
let decision_plus_1mv_cm0p8 = bits[8]
let decision_minus_1mv_cm0p8 = bits[9]
let decision_plus_1mv_cm1p6 = bits[10]
let decision_minus_1mv_cm1p6 = bits[11]

echo "decision_plus_1v = $&decision_plus_1v"
echo "decision_minus_1v = $&decision_minus_1v"
echo "decision_plus_1mv = $&decision_plus_1mv"
echo "decision_minus_1mv = $&decision_minus_1mv"
echo "decision_plus_0p1mv = $&decision_plus_0p1mv"
echo "decision_minus_0p1mv = $&decision_minus_0p1mv"
echo "decision_plus_0p1mv_repeat = $&decision_plus_0p1mv_repeat"
echo "decision_minus_0p1mv_repeat = $&decision_minus_0p1mv_repeat"
echo "decision_plus_1mv_cm0p8 = $&decision_plus_1mv_cm0p8"
echo "decision_minus_1mv_cm0p8 = $&decision_minus_1mv_cm0p8"
echo "decision_plus_1mv_cm1p6 = $&decision_plus_1mv_cm1p6"
echo "decision_minus_1mv_cm1p6 = $&decision_minus_1mv_cm1p6"
echo "wrong_decisions = $&wrong"
echo "wrong_0p1mv = $&wrong_0p1mv"
echo "hold_errors = $&hold_errors"
echo "idd_static_low_na = $&idd_static_low_na"
echo "idd_static_high_na = $&idd_static_high_na"
echo "charge_pc = $&charge_pc"
echo "kick_p_fc = $&kick_p_fc"
echo "kick_n_fc = $&kick_n_fc"
echo "kick_diff_fc = $&kick_diff_fc"

* offset (inp - inn where the decision flips) by bisection over +-20 mV at 1.2 V common mode
* the sources are altered in place, so a mismatch sample keeps its draw
set supply_value = "$&supply"
destroy all
alter @vstrobe[pulse] = [ 0 $supply_value 0.3u 20n 20n 1u 4u ]
let low = -10m
let high = 10m
repeat 12
  let middle = (low + high)/2
  alter @vhalfp[pwl] = [ 0 $&middle 1 $&middle ]
  tran 1n 0.6u 0 5n
  meas tran level find v(decision) at=0.55u
  if level gt $supply_value/2
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let offset_mv = 1e3*(low + high)
echo "offset_mv = $&offset_mv"
.endc
.end
