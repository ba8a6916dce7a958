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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save avdd xdut.xbody.xcore.cp xdut.xbody.xcore.cn xdut.xbody.bp xdut.xbody.bn xdut.xbody.xcore.e
+ xdut.xbody.xref.vb xdut.xbody.xref.c2 xdut.xbody.xref.e2
+ @n.xdut.xbody.xref.xmp2.nsg13_hv_pmos[ids] @n.xdut.xbody.xref.xminj.nsg13_hv_pmos[ids]
tran 10n $&t_stop 0 200n

* core branch current and the start-up injector, read off their devices
let iref = abs(@n.xdut.xbody.xref.xmp2.nsg13_hv_pmos[ids])
let inject = abs(@n.xdut.xbody.xref.xminj.nsg13_hv_pmos[ids])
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
