# Output common mode after a fast supply ramp

The cal bench on a 10 us supply ramp with rst_n at 5 us (signoff sim, cal, ramp_us=10, rst_us=5, no mismatch) read the output common mode at the end of the first output reset at 1.035 V at slow_cold and 1.336 V at tt, outside the 1.1 to 1.3 V that every reset of the runs from the operating point keeps (1.186 to 1.207 V). The later resets of the same runs are inside it, and on a 100 us ramp every reset is. In the tt trace both outputs leave 0 V only after ready, rise together at about 27 mV/us, overshoot to 1.41 V at 45 us and settle near 1.2 V by 80 us, while the first reset ends at 49 us. The common-mode loop starts with its integrating capacitor discharged, and its large-signal recovery takes longer than the 16-cycle wait after ready. The search still ends on the right code in both runs (offsets 1.1 and 1.8 uV), because the comparator decides correctly from 0.8 to 1.6 V of common mode. After the folding sources and sinks were resized and the core was drawn, the CI run reads 1.358 V at the first reset of the slow_cold run on a 10 us ramp, where the common mode now overshoots instead. In the slow_cold trace of that run (build/cmramp, signoff sim, cal, ramp_us=10, rst_us=5) ready rose at 10.6 us, the common mode peaked at 1.431 V and last left the 1.1 to 1.3 V band at 57.8 us, 47 us after ready, while the 16-cycle wait let the first reset end at 49 us. At tt it settled at 41 us.

The wait after ready is now 32 cycles (64 us), which clears the slowest recovery seen by 23 us. The same runs then read 1.200 to 1.224 V at slow_cold and 1.194 to 1.201 V at fast_hot at the end of every reset, with offsets of 1.1 and 3.2 uV and 151 and 150 cycles. A search from the operating point takes 150 cycles, within the 200 of the specification. The rows reset_common_mode_fast_ramp_low and reset_common_mode_fast_ramp_high hold the case at slow_cold and fast_hot.
