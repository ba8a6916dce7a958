# Calibration transient stalled on the supply ramp

In the first mismatch run of the cal bench at tt, samples 8 and 15 stopped with "timestep too small" at 4.2094 us on an npn13G2 of the ring and of the reference, with avdd at 1.39 V on a 10 us ramp. On sample 8, turning off the npn13G2 self-heating (selft=0), a smaller abstol and maxord=2 did not help, and chgtol=1e-15 ran through at 80 % more run time. gmin=1e-11 ran sample 8 through but not sample 15, and breakpoints along the ramp ran sample 15 through but not sample 8. A 2 us ramp runs both, so the cal bench ramps avdd in 2 us; the 100 us ramp stays in the ramp_calibration row.
