# ptat_reference: output currents 26 % high

At the first operating point at tt, with the block bench loads, ibias_fc and ibias_cm carried 1.26 uA instead of 1.0 uA. The 4 um wide single-finger output devices did not match the 1 um wide reference device, nor the 0.8 um PMOS copy its 8 um wide core mirror, because of the narrow-width effect of the hv MOS. Every mirror device is now built from fingers of the same width as its reference (0.8 um PMOS, 1 um NMOS), and the outputs read 1.0007, 1.0007 and 0.5004 uA.
