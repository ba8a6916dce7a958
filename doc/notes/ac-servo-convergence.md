# Operating point of the whole circuit failed under a strong servo

The ac bench at tt first held the output differential at zero with an ideal servo of gain 1000 into the bridge, and the operating point failed after gmin and source stepping (108 s). With the servo removed it converged in 3 s. The servo gain is now 1: the OTA's own gain of 1e5 still nulls the output, and the servo's pole at 1e-10 Hz leaves the sweep untouched.
