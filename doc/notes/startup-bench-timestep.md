# Startup bench: timestep too small at the reference's start-up edge

With the default truncation tolerance, the startup bench stopped with "timestep too small" on an npn13G2 of the reference or of the ring in 2 to 5 of the 16 runs of each trial sizing of the start-up hold, and once without it (slow_cold, 10 us ramp, at 5.5 us). The stops fell at the moment the reference's core regenerates and at the release of hold, and moved or vanished with small changes of device sizes. chgtol=1e-16 ran some of the failing cases but not all, and turning off the self-heating of one group of npn13G2 only moved the stop to another device. trtol=1 ran all twelve failing cases that were tried and every run since, so the bench now sets it. The cal bench, which keeps xtrtol=7, is not changed here.
