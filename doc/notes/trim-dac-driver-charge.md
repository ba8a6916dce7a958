# trim_dac: long weak driver device pulled a switch gate below ground

In the first cut the switch drivers got their high threshold from a weak NMOS of W 1 um, L 20 um, and the block bench (benches/blocks/trim_dac.sp, tt) stopped at 3.0 us with "timestep too small" while fn_gate0 swung to -0.8 V. The 20 um2 gate of that device dumped its channel charge into a switch-gate node of a few fF whenever its input fell. The weak devices are now short and narrow (NMOS 0.3/2 um in the switch drivers, PMOS 0.3/4 um in the complement inverter), and the threshold skew comes from the 4 um PMOS beside them.
