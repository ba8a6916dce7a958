ota_core alone: npn13G2 junctions at the largest allowed input

.param vdd=3.3

vavdd avdd 0 {vdd}
vstep vstep 0 0
.include benches/core_fixture.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vstep -0.5 0.5 0.01
let vce_ring_a = xcore.cp - xcore.e
let vce_ring_b = xcore.cn - xcore.e
let vbc_ring_a = bp - xcore.cp
let vbc_ring_b = bn - xcore.cn
wrdata overdrive_trace.txt vce_ring_a vce_ring_b vbc_ring_a vbc_ring_b
.endc
.end
