# Reference current glitch at ready's edge, extracted

With ptat_reference extracted, the startup bench at the slowest ramp and the low supply failed the settling rows: slow_cold with a 1 ms ramp to 3.0 V read settle_us = 44.0 us, and fast_hot with a 1 ms ramp at 3.0 V read 49.0 us, against 20 us (signoff sim, startup, `--at ramp_us=1000 --at vdd=3.0`, at a31d897, before the changes below). The same runs with the reference on its schematic read 0 us. The trace shows no slow settling: iref is within 0.1 % of its final value until avdd reaches 2.83 V, where ready switches, and then leaves the 1 % band for about 30 ns. The regenerative edge of the ready detector (o, o2, readyb, ready and the hysteresis node h) reaches the core's nets through the wiring that the extraction adds, and the schematic's estimated wire loads (10 to 20 fF on vb, nb, pg, pc, c2 and e2) had hidden it. The settling figure counts the last exit from the band after avdd passes 90 %, so the glitch at 2.83 V sets it.

Three attempts, each on the same two runs:

1. The metal5 spine of ready sat beside vb's, with 10.6 fF between them. The spines now run with the detector's switching nets at one end, the core's nets at the other and the supplies and bias lines between. The glitch fell from 44 % to 4.5 % of iref at slow_cold, and settle_us stayed at 44.1 us.
2. The feeder tracks run the full width, and h's track lay beside pg's (11.4 fF), then beside vb's (13.2 fF) once the resistors were reordered. The feeder tracks are now ordered as the spines are, and the core's resistors stand apart from h. The largest coupling from a switching net to a core net fell below 1 fF, and the glitch read 3.3 %, with settle_us still 44.1 us.
3. Every track zone of the device rows is ordered the same way. The couplings stay below 1.6 fF, but the glitch returned at 24 % at slow_cold (settle_us = 40.9 us, and 45.3 us at fast_hot), so what is left reaches the core through the devices' own capacitances and depends on small changes of the wiring.

The rows startup_time_ramps (1 ms ramp, slow_cold) and startup_low_supply_settle (fast_hot at 3.0 V, 1 ms ramp) are therefore listed as unmet in signoff/pending with these figures. A fix would filter the core's nodes against the edge (a capacitor on vb or nb in the layout) or slow the detector's output edge, and must then be checked against the reference's start-up at every ramp.
