# ptat_reference: timestep too small at the start-up edge in the cold

In the ptat_reference block bench at slow_cold (100 us ramp, avdd near 2.3 V), ngspice stopped with "Timestep too small" on an npn13G2 instance of Q2 at the moment the core regenerated. The run completes with selft=0 on the npn13G2 instances, so the kit's self-heating node is involved, and the failure came and went with small changes to the mirror sizes. A 7 x 7 um MIM capacitor from avdd to pg and a PMOS injector from avdd into nb were kept, and 76 ramps from 1 to 300 us at slow_cold, sf_cold, fs_cold, ss at 3.6 V, tt and fast_hot then finished, but a variant with 2 um long mirror devices still failed once in 40 such runs.
