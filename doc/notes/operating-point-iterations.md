# Operating points that ran out of iterations, every leaf extracted

The first CI run with every analog leaf extracted (at 2773c7f) gave no value for four calibration runs at tt (seeds 5, 14, 17 and 19), two drift runs at tt (seeds 2 and 5) and the overdrive sweep at tt: each stopped with "Transient op failed, timestep too small" after dynamic gmin stepping, true gmin stepping and source stepping had failed. The other 64 calibration runs passed, at slow_cold and fast_hot every seed, and the previous CI run, with ota_core the only extracted cell, had passed every one. (The line "The temperature limiting function received NaN" that precedes the failure is printed in every run's log, the passing ones too, so it does not mark the failure.)

Cause: the circuit grew to about 7250 equations with the six leaves extracted, and the operating points of these three benches are hard ones. The cal bench's operating point is taken with the logic's outputs all low, as d_cosim gives them before its first step, so the inputs are not shorted and the outputs not reset: the amplifier is open at 83 dB, at code 0, and each seed's offset drives its outputs to the rails. The drift bench's search takes operating points with the outputs free as well, and the overdrive bench sweeps the input to plus and minus 0.5 V with the outputs railed.

Attempts, each on the failing decks of that run:

1. ngspice's iteration limits raised from 100 to 1000 for an operating point (itl1) and from 50 to 500 for a point of a DC sweep (itl2), in the [spice] options of signoff/swale_quad.toml. The overdrive sweep at tt then reads 1.085 V and -0.067 V, the five drift seeds at tt all give a figure (the largest shift 106.6 uV, seed 5), and cal seed 5 converges by dynamic gmin stepping in 8934 iterations; cal seed 14 still failed. Runs that had passed give the same figures to the last printed digit (cal, tt, seeds 1 to 4 and 6: 59.7593, 29.5817, 21.0985, 20.508 and 42.2887 uV, as in the CI run), because the limits only matter to a run that would otherwise run out.
2. The cal bench holding the logic's outputs in their reset state (code 128, rounding unit on, inputs shorted, outputs reset) for the first 20 ns through XSPICE OR gates, so that the operating point is the one that the logic's reset gives: seeds 5, 14, 17 and 19 all still failed, without the raised limits. Not kept.
3. gmin of 1e-10 S instead of 1e-12 S across each junction, in the cal bench, with the raised limits: seed 14 converges and calibrates to code 134 with 46.5 uV left, and seed 1's figures move by little (offset after trim 60.08 against 59.76 uV), but seed 5 then failed (signoff sim, cal, tt, 20 seeds). The operating point of these seeds is on a knife's edge: swapping any one of trim_dac, ptat_reference, comparator or cal_switches back to its schematic also made seed 14 converge. Not kept.
4. The voltage tolerance vntol at 10 uV instead of 1 uV in the cal bench, with the raised limits: seeds 5 and 14 both converge (8933 and 11555 iterations), as they also did with gmin at 1e-11 S or rshunt at 1e11 ohm. vntol is kept, because ngspice's convergence tolerance of a node is reltol times its voltage plus vntol, so the extra 9 uV weighs only at nodes below about 0.1 V, where reltol's share is below 10 uV, and it adds no conductance to the circuit.

The CI run after these changes (signoff run, every configuration, in a fresh clone, at 682d84c) gave a figure for every calibration, drift and overdrive run: the four tt seeds that had failed calibrate to 7.79, 46.5, 56.2 and 12.6 uV (seeds 5, 14, 17 and 19), the five drift seeds read at most 106.6 uV (seed 5), and the overdrive sweep at tt 1.085 V and -0.067 V. The runs that had passed at 2773c7f give the same figures in the README's table. The static calibration at tt with no mismatch, rerun from that CI run's deck with vntol at 1 uV and at 10 uV, ends at code 128 with 2.40666 and 2.40667 uV left.
