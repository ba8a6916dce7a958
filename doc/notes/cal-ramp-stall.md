# Calibration transient stalled on the supply ramp

In the first mismatch run of the cal bench at tt, samples 8 and 15 stopped with "timestep too small" at 4.2094 us on an npn13G2 of the ring and of the reference, with avdd at 1.39 V on a 10 us ramp. On sample 8, turning off the npn13G2 self-heating (selft=0), a smaller abstol and maxord=2 did not help, and chgtol=1e-15 ran through at 80 % more run time. gmin=1e-11 ran sample 8 through but not sample 15, and breakpoints along the ramp ran sample 15 through but not sample 8. A 2 us ramp ran both, but in the first whole signoff run 7 of the 20 slow_cold samples then stopped the same way at 1.3 us. The sampled calibration runs now start from the operating point at full supply, and all 60 ran in the CI run; the ramp is kept in the ramp_calibration row (100 us, tt and slow_cold) and in the startup bench. The stall itself is not cured.
