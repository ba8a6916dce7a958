* ota_core alone with the bridge, the reference's bias sinks, the trim DAC's
* current at code 128 and 5 pF on each output

* bridge at half supply through its source resistance
ebridge_cm bridge_cm 0 avdd 0 0.5
ebridge_p bridge_p bridge_cm vstep 0 0.5
ebridge_n bridge_n bridge_cm vstep 0 -0.5
rbridge_p bridge_p bp 2.5k noisy=0
rbridge_n bridge_n bn 2.5k noisy=0

* reference and the reference block's PTAT bias sinks
vvref vref_source 0 1.2
rvref vref_source vref 1k noisy=0
bbias_fc ibias_fc 0 i=1u*(temper+273.15)/300.15
bbias_cm ibias_cm 0 i=1u*(temper+273.15)/300.15

* the trim DAC's 128 units into each folding node at code 128
bdac_p 0 fp i=128*6.25n*(temper+273.15)/300.15
bdac_n 0 fn i=128*6.25n*(temper+273.15)/300.15

xcore bp bn outp outn outp outn vref fp fn ibias_fc ibias_cm avdd 0 ota_core
cload_p outp 0 5p
cload_n outn 0 5p
