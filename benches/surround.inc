* bridge, reference and loads around the device

* bridge at half supply; vstep is the differential test signal
* the bridge's own noise is not the amplifier's, so its resistors are silent
ebridge_cm bridge_cm 0 avdd 0 0.5
ebridge_p bridge_p bridge_cm vstep 0 0.5
ebridge_n bridge_n bridge_cm vstep 0 -0.5
rbridge_p bridge_p inp 2.5k noisy=0
rbridge_n bridge_n inn 2.5k noisy=0

* 1.2 V reference through its source resistance
vvref vref_source 0 1.2
rvref vref_source vref 1k noisy=0

* output loads
cload_p outp 0 5p
cload_n outn 0 5p

* level_down outputs into the logic's inputs
cdecision decision 0 5f
cready ready 0 5f
