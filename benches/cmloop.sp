swale_quad common-mode loop gain

.param vdd=3.3 vddd=1.2
.param code=128 round_on=0 short_on=0 reset_on=0 strobe_on=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
.include benches/static_logic.inc
.include top/swale_quad.spice
.include benches/surround.inc
vstep vstep 0 0

* loop opened at the core's sense pins, with a common-mode series injection;
* the sense gates load the injection far less than the 5 pF on each output
xdut avdd 0 dvdd inp inn vref outp outn sense_p sense_n
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 round short reset strobe decision ready swale_quad_open
vinject_p sense_p outp dc 0 ac 1
vinject_n sense_n outn dc 0 ac 1

.control
set num_threads=1
op
ac dec 20 1 1g
let driven = (v(sense_p) + v(sense_n)) / 2
let returned = (v(outp) + v(outn)) / 2
let loop = -returned / driven
meas ac loop_unity when vdb(loop)=0 fall=1
let loop_phase = cph(loop)
meas ac phase_unity find loop_phase when vdb(loop)=0 fall=1
let pm_deg = 180 + phase_unity * 180 / pi
let crossover_khz = loop_unity / 1e3
echo "crossover_khz = $&crossover_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
