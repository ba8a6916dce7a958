# Calibration transient stalled on the supply ramp

In the first mismatch run of the cal bench at tt, samples 8 and 15 stopped with "timestep too small" at 4.2094 us on an npn13G2 of the ring and of the reference, with avdd at 1.39 V on a 10 us ramp. On sample 8, turning off the npn13G2 self-heating (selft=0), a smaller abstol and maxord=2 did not help, and chgtol=1e-15 ran through at 80 % more run time. gmin=1e-11 ran sample 8 through but not sample 15, and breakpoints along the ramp ran sample 15 through but not sample 8. A 2 us ramp ran both, but in the first whole signoff run 7 of the 20 slow_cold samples then stopped the same way at 1.3 us. The sampled calibration runs now start from the operating point at full supply, and all 60 ran in the CI run; the ramp is kept in the ramp_calibration row (100 us, tt and slow_cold) and in the startup bench. The stall itself is not cured.

With the start-up hold in folded_cascode, a cal run on a 10 us ramp with rst_n at 5 us and no mismatch now finishes at fast_hot (offset 169 uV, largest Vce 0.70 V), where it stopped at 8.2 us before. At slow_cold the same run stops at 5.48 us on the reference's Q2 with and without the hold, where the reference's core regenerates. Three attempts on a copy of the deck did not get past it: a 100 ns maximum step stopped at 9.7 us, chgtol=1e-16 stopped at 5.48 us, and self-heating off on the reference's npn13G2 stopped at 5.48 us on the replica npn of folded_cascode. The copy with xtrtol=1 ran through in 106 s (offset 98 uV, largest Vce 0.89 V, largest ring forward bias 0.10 V), but the cal bench keeps xtrtol=7 for its run time, so the stall stays open.

The cal bench now sets xtrtol=1 for the runs with a ramp and keeps xtrtol=7 for the runs from the operating point. With it the slow_cold run on a 10 us ramp with rst_n at 5 us finishes (signoff sim, cal, slow_cold, ramp_us=10, rst_us=5: offset 1.1 uV, largest Vce 0.89 V) in 125 s of CPU, and the fast_hot and tt runs on 10 and 100 us ramps finish too.
