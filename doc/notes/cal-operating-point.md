# Calibration run without an operating point at slow_cold seed 5

The CI run after the reset synchroniser was added (commit ac9761e, signoff run, every configuration, in a fresh clone) lost one of its 60 sampled calibration runs. At slow_cold seed 5 the transient's operating point ended in NaN, and ngspice stopped with "Transient op failed, timestep too small" on a ring npn13G2 of the extracted core. The same seed had passed in the CI run before.

The only change to the deck was rst_n, which now starts high and falls at 2 ns so that Icarus sees the edge. rst_n feeds nothing but the logic's input bridge, and the operating point that the old deck found has the logic's outputs low and the outputs railed (outp 2.17 V, outn 0.13 V), because the logic is not yet reset at time zero. Rerun alone from its run folder, the old stimulus converged, the new one did not, and neither an undefined logic level of 0 V at the output bridge nor more gmin and source steps helped. The solution is the same railed state in every run that converged, so the solver's path to it is marginal.

A nodeset of 1.2 V on both outputs, the level that the common-mode loop sets, let the failing run converge to the same state. The cal bench now carries it. All 60 sampled runs were then rerun at the three corners (signoff sim, cal, 20 samples).
