# Measurement faults caught by their tests

- The noise post counted every device twice, because ngspice lists each device's total beside its parts; the check that contributors add up to the total refused the first real run at tt (28.6 against 20.2 nV/rtHz). Totals are now skipped when their parts are present.
- The cmloop phase margin read 224 degrees on a test loop of 44 degrees, because vp() wraps at -180 degrees. The bench now uses the continuous phase, cph().
- The start-up post reported a settling time for a current that was still rising at the end of the run. It now refuses a run whose last 5 us move by more than 0.2 %.
- The wide-line spacing of kit_rules read "nothing to measure" on Metal3 of the drawn core (make rules), where 0.6 um wires run 1.4 um apart over tens of um. A separation check of the whole layer against its own wide part, with shielding, found no pair, because each wide part coincides with its own line. Each line is now checked against the other lines alone; the same core reads 0.40 um on Metal3, and the tests' cases, with two lines in both orders, still give their known spaces.
- The model bench stopped with "the deck printed no c_total_f" on a copy with the fold bias fault planted (signoff sim, model, tt). ngspice's note on gmin stepping, written to stderr, had landed inside the echoed line, because both streams went to one file. The bench now keeps stdout and stderr in separate files, reads figures from stdout alone, and looks for errors in both.
