# Measurement faults caught by their tests

- The noise post counted every device twice, because ngspice lists each device's total beside its parts; the check that contributors add up to the total refused the first real run at tt (28.6 against 20.2 nV/rtHz). Totals are now skipped when their parts are present.
- The cmloop phase margin read 224 degrees on a test loop of 44 degrees, because vp() wraps at -180 degrees. The bench now uses the continuous phase, cph().
- The start-up post reported a settling time for a current that was still rising at the end of the run. It now refuses a run whose last 5 us move by more than 0.2 %.
