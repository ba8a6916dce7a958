# Start-up hold: operating point and tracking

With the first sizes of the hold detector (bias sense as a plain copy of mnb, 4/4 um), the operating point failed at slow_cold in the ac, noise and overdrive benches after gmin and source stepping, while tt and fast_hot converged. The same benches also failed with hold forced high, so a stepping path that passes through the hold state does not come back. A wider bias sense turns hold off earlier along that path: at 6 um the three benches still failed, and at 8, 12 and 16 um all twelve static runs (ac, cmloop, noise and overdrive at their corners) converged. The built cell uses 12 um, three times mnb, in the middle of that range.

A weaker pull-up on the sense node (0.5/200 um instead of 0.5/100 um) would have halved its 0.46 uA, but on a 1 us ramp its own channel charge then held the sense node below the inverter threshold, and the ring reached 0.47 to 0.64 V forward bias at tt, slow_cold and fast_hot. The 0.5/100 um pull-up with a 7 x 7 um MIM capacitor to avdd stays, and the idle supply current at tt rises from 24.4 to 24.9 uA.
