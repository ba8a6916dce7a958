swale_quad reference start-up through the supply ramp

.param vdd=3.3 vddd=1.2 ramp_us=1
.csparam t_stop={(ramp_us + 40) * 1u}
.param code=128 round_on=1 short_on=1 reset_on=1 strobe_on=0
* a tighter truncation tolerance, because the default stopped with a timestep
* too small at the reference's start-up edge and at the release of hold
.options method=gear reltol=1e-4 trtol=1

* the logic sits in its reset state while avdd comes up
vavdd avdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vdvdd dvdd 0 {vddd}
vstep vstep 0 0
.include benches/static_logic.inc
.include benches/fixture.inc

* injector replica: a copy of the reference's MINJ held at its gate and drain
* voltages by sensing sources, because device probes inside the extracted
* reference do not survive its renumbering
einj_gate inj_gate 0 xdut.xbody.xref.st 0 1
einj_drain inj_drain 0 xdut.xbody.xref.nb 0 1
xinj inj_drain inj_gate avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 m=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save avdd xdut.xbody.xcore.cp xdut.xbody.xcore.cn xdut.xbody.bp xdut.xbody.bn xdut.xbody.xcore.e
+ xdut.xbody.xref.vb xdut.xbody.xref.c2 xdut.xbody.xref.e2
+ @q.xdut.xbody.xref.xq1.qnpn13g2[ie] @n.xinj.nsg13_hv_pmos[ids]
tran 10n $&t_stop 0 200n

* core branch current at the emitter of Q1, which keeps its name after
* extraction (the MP2 current less the Q2 base currents, below 1 %), and the
* start-up injector from its replica
let iref = abs(@q.xdut.xbody.xref.xq1.qnpn13g2[ie])
let inject = abs(@n.xinj.nsg13_hv_pmos[ids])
let vce_ring_a = xdut.xbody.xcore.cp - xdut.xbody.xcore.e
let vce_ring_b = xdut.xbody.xcore.cn - xdut.xbody.xcore.e
let vbc_ring_a = xdut.xbody.bp - xdut.xbody.xcore.cp
let vbc_ring_b = xdut.xbody.bn - xdut.xbody.xcore.cn
let vce_ref_q1 = xdut.xbody.xref.vb
let vce_ref_q2 = xdut.xbody.xref.c2 - xdut.xbody.xref.e2
let vbc_ref_q2 = xdut.xbody.xref.vb - xdut.xbody.xref.c2
wrdata startup_trace.txt avdd iref inject vce_ring_a vce_ring_b vbc_ring_a vbc_ring_b
+ vce_ref_q1 vce_ref_q2 vbc_ref_q2
.endc
.end
