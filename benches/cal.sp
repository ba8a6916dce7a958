swale_quad calibration at power-up

.param vdd=3.3 vddd=1.2
.param ramp_us=0 rst_us=20 step_mv=1
* the bridge steps zero_us after done and the run stops step_us after that;
* t_limit only bounds a run whose done never comes, at 200 cycles from the later
* of reset and supply
.param zero_us=10 step_us=12
.csparam t_limit={(max(rst_us, ramp_us + 15) + 400 + zero_us + step_us) * 1u}
.csparam ramped={ramp_us > 0 ? 1 : 0}
* xtrtol restores the truncation tolerance that XSPICE otherwise cuts to 1;
* gear, because trap stopped with a timestep too small at start-up; vntol of
* 10 uV instead of 1 uV, because with every leaf extracted the operating point
* failed in some seeds at tt (design note "Operating points that ran out of
* iterations, every leaf extracted"); the tolerance is reltol's share plus
* vntol, so the extra 9 uV weighs only at nodes below about 0.1 V
.options method=gear reltol=1e-4 xtrtol=7 vntol=1e-5

* supplies: avdd from its operating point, or ramped from 0 when ramp_us is set;
* dvdd is already up. Ramps of 2 and 10 us stalled the solver in some mismatch
* samples, so the sampled runs start from the operating point
vavdd avdd 0 pwl(0 {ramp_us > 0 ? 0 : vdd} {max(ramp_us, 1e-3) * 1u} {vdd})
vdvdd dvdd 0 {vddd}

* 500 kHz clock and power-on reset from the bench
vclock clock_source 0 pulse(0 {vddd} 1u 5n 5n 995n 2u)
rclock clock_source clk 50
* rst_n starts high and falls at 2 ns, because the logic in Icarus sees no
* edge on an input that is low from time zero
vreset reset_source 0 pwl(0 {vddd} 2n {vddd} 7n 0 {rst_us * 1u} 0 {rst_us * 1u + 5n} {vddd})
rreset reset_source rst_n 50

.include benches/fixture.inc

* calibration logic in Icarus
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/swale_cal.vvp"]
* one threshold, so that no edge passes through x, which Verilog counts as an edge
.model into_logic adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
.model from_logic dac_bridge out_low=0 out_high={vddd}
abridge_in [clk rst_n ready decision] [clk_d rst_n_d ready_d decision_d] into_logic
alogic [clk_d rst_n_d ready_d decision_d]
+ [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d round_d short_d reset_d strobe_d done_d limit_d]
+ cal_logic
abridge_out [trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d round_d short_d reset_d strobe_d done_d limit_d]
+ [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 round short reset strobe done limit] from_logic
cdone done 0 5f
climit limit 0 5f

* the known bridge step for the offset ratio follows done, and the run ends after it
.model step_delay d_buffer rise_delay={zero_us * 1u} fall_delay=1n
.model end_delay d_buffer rise_delay={(zero_us + step_us) * 1u} fall_delay=1n
.model step_source dac_bridge out_low=0 out_high={step_mv * 1m} t_rise=50n t_fall=50n
.model end_source dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
astep_delay done_d step_d step_delay
aend_delay done_d end_d end_delay
astep [step_d] [vstep] step_source
aend [end_d] [run_end] end_source

* the output latch has no reset, so it starts low instead of metastable
.ic v(xdut.xbody.xcomp.q)=0
* a starting guess for the operating point, whose outputs the logic leaves
* unreset; slow_cold seed 5 found no operating point from the solver's own start
.nodeset v(outp)=1.2 v(outn)=1.2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save outp outn vstep run_end clk rst_n ready done reset round trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 i(vavdd)
+ xdut.xbody.xcore.cp xdut.xbody.xcore.cn xdut.xbody.bp xdut.xbody.bn xdut.xbody.xcore.e
+ xdut.xbody.xref.vb xdut.xbody.xref.c2 xdut.xbody.xref.e2
* a ramp stopped with a timestep too small at the reference's start-up edge
* under the XSPICE tolerance that the runs from the operating point use
if ramped > 0
  option xtrtol=1
end
stop when v(run_end) > 0.5
tran 20n $&t_limit 0 1u

let idd = -i(vavdd)
let vce_ring_a = xdut.xbody.xcore.cp - xdut.xbody.xcore.e
let vce_ring_b = xdut.xbody.xcore.cn - xdut.xbody.xcore.e
let vbc_ring_a = xdut.xbody.bp - xdut.xbody.xcore.cp
let vbc_ring_b = xdut.xbody.bn - xdut.xbody.xcore.cn
let vce_ref_q1 = xdut.xbody.xref.vb
let vce_ref_q2 = xdut.xbody.xref.c2 - xdut.xbody.xref.e2
let vbc_ref_q2 = xdut.xbody.xref.vb - xdut.xbody.xref.c2
wrdata cal_trace.txt outp outn vstep clk rst_n ready done reset round trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 idd
+ vce_ring_a vce_ring_b vbc_ring_a vbc_ring_b vce_ref_q1 vce_ref_q2 vbc_ref_q2
.endc
.end
