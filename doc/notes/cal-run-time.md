# Calibration run time

A cal run must take at most 30 s of CPU on one thread, so that 65 runs fit a CI run on two cores. Three attempts, each on the cal bench at tt:

1. The first deck, with a 100 ns maximum step, took 84 s (signoff sim, cal, tt, no mismatch). Most of the time is device evaluation at about 28 time points a clock cycle, because every clock edge is an XSPICE event.
2. Restoring the XSPICE truncation tolerance (xtrtol=7) and a 1 us maximum step took it to 48 s with the same offset to 0.1 uV. Starting from the operating point instead of a ramp, the decks of the CI run take 41 s at tt and at fast_hot seed 17, rerun alone.
3. Trapezoidal integration on top brought it to 40 s, but stopped with "timestep too small" at start-up at a looser reltol, so gear stays.

The run still misses 30 s. The remaining cost is about 350 thick-oxide PSP devices evaluated at every clock edge, of which the ten level_up cells and their buffers are a third.

With the core drawn and extracted, the decks of the CI run (signoff run, every configuration, in a fresh clone) take 72 s of CPU at tt and 90 s at fast_hot seed 20, each rerun alone under time. The extracted core adds about 960 capacitors and the resistor body nodes of the cmfb. The run time stays open; the CI run still ends in 16 minutes on eight cores.

With the 32-cycle wait and the reset synchroniser, the decks of the CI run at commit 9c807c1 take 66.9 s of CPU at tt and 67.9 s at fast_hot seed 20, each rerun alone under /usr/bin/time. The three attempts above are the record for this item, which stays open as out of reach; the whole CI run took 14 minutes on eight cores and 100 minutes of CPU, within the two hours that CI allows.

## With the 8-bit trim and every leaf extracted

The 8-bit search (188 cycles against 150) and the six drawn leaves, extracted in every row, took a calibration transient to about 300 s of CPU at tt, run beside a CI run on the same eight cores (signoff sim, cal, tt, ramp_us 0, at 37e2428): 10852 time points, 32003 Newton iterations, 7247 equations, of which device evaluation took 182 s and the sparse factorisation 58 s. About 5500 of the points are the 4 to 16 steps that follow each clock edge, whose 5 ns ramps are breakpoints of the pulse source; the other 3500 fall in the 25 microseconds in which the logic's outputs switch. The 68 calibration runs of a CI run add up to 18300 s, so CI takes about an hour on eight cores against the 30 minutes aimed for. Three attempts on the deck, each on the same run:

1. KLU as the matrix solver (`.options klu`): the transient's operating point failed with a timestep too small.
2. The clock generated without an analog node, so that its edges are no breakpoints: by XSPICE's d_osc, and by a Verilog wrapper around swale_cal with the clock in its own delays. Each run needed only about 730 time points and 47 s, but d_cosim stopped with "time reversal in Icarus Shim VPI": d_cosim can't take back a step that the analog solver rejects after it has advanced Icarus, and a digital clock advances it at points that are later rejected. The clock stays an analog source read through adc_bridge.
3. Slower clock ramps, 250 ns instead of 5 ns, so that the step after each breakpoint starts 50 times larger: 8804 time points and 285 s against 298 s, with the same code and the offset within 1.1 nV. The gain is too small to be worth a second clock shape in the benches, so the deck keeps its ramps. (A triangle clock with 1 us ramps set no breakpoints at all, and the 1 us maximum step then sampled it at the same phase each period, so the logic missed most edges.)

The remaining costs are the rows themselves: 60 seeded calibrations and 8 at ramps and corners, each about 400 us of a circuit of about 7000 equations. The CI time stays over the aim and is recorded with the run time in signoff/pending.

The CI run at 682d84c, with the raised iteration limits and vntol at 10 uV, took 4789 s on eight cores and 556 minutes of CPU, against 3203 s at 2773c7f. The 68 calibration transients took 364 s each on average, from the deck's writing to its trace's, eight at a time; the four tt seeds and the drift and overdrive runs that had stopped early at 2773c7f now run to the end. The static deck at tt from that run, rerun after it two at a time under /usr/bin/time, took 260 s of CPU with vntol at 10 uV and 282 s with 1 uV, so the tolerance shortens the run a little. Why the whole run took 26 minutes longer than at 2773c7f was not measured further; the CI time stays open in signoff/pending.
