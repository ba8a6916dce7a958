swale_quad common-mode loop gain

.param vdd=3.3 vddd=1.2
.include top/swale_quad.spice

vavdd avdd 0 {vdd}

* bridge at half supply, reference through its source resistance
ebridge_cm bridge_cm 0 avdd 0 0.5
rbridge_p bridge_cm inp 2.5k noisy=0
rbridge_n bridge_cm inn 2.5k noisy=0
vvref vref_source 0 1.2
rvref vref_source vref 1k noisy=0
cload_p outp 0 5p
cload_n outn 0 5p

* level-shifted controls: trim code 32 with the rounding unit, amplifier free
vhigh high 0 {vdd}
vlow low 0 0

* the blocks of swale_quad with its connections, cmc opened between the cmfb
* output and the sink gates for a series injection
xswitches inp inn bp bn outp outn low low avdd 0 cal_switches
xring bp bn cp cn e 0 input_ring
xfold cp cn e fp fn outp outn cmc_drive ibias_fc avdd 0 bp bn folded_cascode
xcmfb outp outn vref cmc_sense ibias_cm avdd 0 cmfb
xdac fp fn low low low low low high high ibias_dac avdd 0 trim_dac
xref avdd 0 vref ibias_fc ibias_cm ibias_dac ready_hv ptat_reference
xcomp outp outn low decision_hv avdd 0 comparator
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
vinject cmc_drive cmc_sense dc 0 ac 1

.control
set num_threads=1
op
ac dec 20 1 1g
let loop = -v(cmc_sense) / v(cmc_drive)
meas ac loop_unity when vdb(loop)=0 fall=1
let loop_phase = cph(loop)
meas ac phase_unity find loop_phase when vdb(loop)=0 fall=1
let pm_deg = 180 + phase_unity * 180 / pi
echo "pm_deg = $&pm_deg"
.endc
.end
