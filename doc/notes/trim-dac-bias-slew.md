# 8-bit trim: the DAC's bias line lagged the search after a supply ramp

The first 8-bit trim_dac mirrored 0.5 uA from the reference through a master of 80 unit fingers (1u/100u). Its 257 units and the master put about 108 pF on the gate line (0.32 pF a unit at tt), and during a supply ramp the line follows avdd through the gate-source capacitance, so the units start off. The reference current then has to pull the line down by one Vsg (0.85 V at tt) at 0.5 uA, about 180 us, three times the 32-cycle wait after ready. The cal bench at tt (signoff sim, cal, `--at ramp_us=10 --at rst_us=5`, and the 1 us and 100 us ramps) fitted a DAC unit at the input of 38.8, 40.3 and 58.1 uV against 65.4 uV from the operating point. A unit that is still low during the early trials moves their decision thresholds, and the second trial's error alone reaches several steps for an offset near 64 steps.

The master now takes 2 uA from the reference (ibias_dac of ptat_reference has eight sink units instead of two) at the units' W/L in a tenth of their length (31 fingers of 1u/10u), so its own gate area is small. The line slews four times faster and its settling time constant falls from about 26 us to about 5 us. The same runs at 10 us ramps fit 65.7, 50.7 and 88.7 uV at tt, slow_cold and fast_hot, equal to the runs from the operating point within 0.5 %. The shorter master leaves the unit at 6.28 nA at tt, against 6.25 nA for the plan's 2 uA over 320, and the supply current at tt rises by 1.5 uA to 27.9 uA.
