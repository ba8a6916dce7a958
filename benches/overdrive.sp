swale_quad junctions at the largest allowed input

.param vdd=3.3 vddd=1.2
.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vstep vstep 0 0
.include benches/static_logic.inc
.include benches/fixture.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vstep -0.5 0.5 0.01
let vce_ring_a = xdut.xbody.xcore.cp - xdut.xbody.xcore.e
let vce_ring_b = xdut.xbody.xcore.cn - xdut.xbody.xcore.e
let vbc_ring_a = xdut.xbody.bp - xdut.xbody.xcore.cp
let vbc_ring_b = xdut.xbody.bn - xdut.xbody.xcore.cn
wrdata overdrive_trace.txt vce_ring_a vce_ring_b vbc_ring_a vbc_ring_b
.endc
.end
