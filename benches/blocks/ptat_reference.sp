* ptat_reference supply ramp, start-up, bias outputs and ready
.param vdd=3.3
.param ramp_us=1
.param tstop={ramp_us*1u + 60u}
.param tmax={min(ramp_us*5n, 100n)}

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ptat_reference.spice

* supply and reference
VDD avdd 0 pwl(0 0 {ramp_us*1u} {vdd})
VREF vref_source 0 1.2
RREF vref_source vref 1k

XDUT avdd 0 vref ibias_fc ibias_cm ibias_dac ready ptat_reference

* bias diodes of the receiving blocks
VMFC fc_load ibias_fc 0
VMCM cm_load ibias_cm 0
VMDAC dac_load ibias_dac 0
XLFC fc_load fc_load avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XLCM cm_load cm_load avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XLDAC dac_load dac_load avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* level_down input inverter
XLDP ready_load ready avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XLDN ready_load ready 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* injector replica: a copy of MINJ held at the cell's own gate and drain
* voltages by sensing sources, because device probes inside the extracted
* cell do not survive its renumbering
EINJG inj_gate 0 xdut.st 0 1
EINJD inj_drain 0 xdut.nb 0 1
XINJ inj_drain inj_gate avdd avdd sg13_hv_pmos w=0.5u l=8u ng=1 m=1

.options method=gear reltol=1e-4
.tran 1n {tstop} 0 {tmax}
.save v(avdd) v(ready) v(xdut.vb) v(xdut.c2) v(xdut.e2) i(vdd) i(vmfc) i(vmcm) i(vmdac)
.save @q.xdut.xq1.qnpn13g2[ie] @n.xinj.nsg13_hv_pmos[ids]

.control
set num_threads=1
run
let last = length(time) - 1
let vfinal = v(avdd)[last]
let v90 = 0.9*vfinal
let vhalf = 0.5*vfinal

* core branch current, read at the emitter of Q1, which keeps its name after
* extraction; it is the MP2 current less the Q2 base currents (below 1 %)
let iref = abs(@q.xdut.xq1.qnpn13g2[ie])
let ifinal = iref[last]
let deviation = abs(iref - ifinal)/ifinal
let t90 = 0
let tleave = 0
meas tran t90 when v(avdd)=$&v90 rise=1
meas tran tleave when deviation=0.01 cross=last
let settle = tleave - t90
if settle < 0
  let settle = 0
end

* npn13G2 stress, q1 at (vb, vb, 0) and q2a to q2h sharing (c2, vb, e2)
let vce_q1 = v(xdut.vb)
let vbc_q1 = v(xdut.vb) - v(xdut.vb)
let vce_q2 = v(xdut.c2) - v(xdut.e2)
let vbc_q2 = v(xdut.vb) - v(xdut.c2)
let vce_max = vecmax(vce_q1)
if vecmax(vce_q2) > vce_max
  let vce_max = vecmax(vce_q2)
end
let vbc_max = vecmax(vbc_q1)
if vecmax(vbc_q2) > vbc_max
  let vbc_max = vecmax(vbc_q2)
end

* ready edges
let tready = -1
let tsecond = -1
let ready_avdd = -1
let ready_low = -1
meas tran tready when v(ready)=$&vhalf rise=1
meas tran tsecond when v(ready)=$&vhalf rise=2
if tready > 0
  meas tran ready_avdd find v(avdd) at=$&tready
  let tbefore = tready - 20n
  meas tran ready_low max v(ready) from=0 to=$&tbefore
end
let ready_rises = 0
if tready > 0
  let ready_rises = 1
end
if tsecond > 0
  let ready_rises = 2
end

let iref_ua = ifinal*1e6
let settle_us = settle*1e6
let inject_na = abs(@n.xinj.nsg13_hv_pmos[ids][last])*1e9
let ifc_ua = i(vmfc)[last]*1e6
let icm_ua = i(vmcm)[last]*1e6
let idac_ua = i(vmdac)[last]*1e6
let ready_us = -1
if tready > 0
  let ready_us = tready*1e6
end
let idd_ua = -i(vdd)[last]*1e6
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "inject_na = $&inject_na"
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"
echo "ifc_ua = $&ifc_ua"
echo "icm_ua = $&icm_ua"
echo "idac_ua = $&idac_ua"
echo "ready_us = $&ready_us"
echo "ready_avdd_v = $&ready_avdd"
echo "ready_low_max_v = $&ready_low"
echo "ready_rises = $&ready_rises"
echo "idd_ua = $&idd_ua"
.endc
.end
