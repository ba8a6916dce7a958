# Calibration run time

A cal run must take at most 30 s of CPU on one thread, so that 65 runs fit a CI run on two cores. Three attempts, each on the cal bench at tt:

1. The first deck, with a 100 ns maximum step, took 84 s (signoff sim, cal, tt, no mismatch). Most of the time is device evaluation at about 28 time points a clock cycle, because every clock edge is an XSPICE event.
2. Restoring the XSPICE truncation tolerance (xtrtol=7) and a 1 us maximum step took it to 48 s with the same offset to 0.1 uV. Starting from the operating point instead of a ramp, the decks of the CI run take 41 s at tt and at fast_hot seed 17, rerun alone.
3. Trapezoidal integration on top brought it to 40 s, but stopped with "timestep too small" at start-up at a looser reltol, so gear stays.

The run still misses 30 s. The remaining cost is about 350 thick-oxide PSP devices evaluated at every clock edge, of which the ten level_up cells and their buffers are a third.

With the core drawn and extracted, the decks of the CI run (signoff run, every configuration, in a fresh clone) take 72 s of CPU at tt and 90 s at fast_hot seed 20, each rerun alone under time. The extracted core adds about 960 capacitors and the resistor body nodes of the cmfb. The run time stays open; the CI run still ends in 16 minutes on eight cores.

With the 32-cycle wait and the reset synchroniser, the decks of the CI run at commit 9c807c1 take 66.9 s of CPU at tt and 67.9 s at fast_hot seed 20, each rerun alone under /usr/bin/time. The three attempts above are the record for this item, which stays open as out of reach; the whole CI run took 14 minutes on eight cores and 100 minutes of CPU, within the two hours that CI allows.
