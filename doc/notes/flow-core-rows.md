# The logic's core came out below 100 um

The first run of flow/run.sh asked for a core from (20.16, 20.16) to (120.96, 122.22) um and ended clean, but its floorplan log showed the core's lower edge snapped up to 22.68 um. The floorplan puts rows only on whole multiples of the 3.78 um row height from the die's origin, so the core held 26 rows, 98.3 um high, under the 100 um that the platform's power ring wants. The core now starts at 22.68 um, six rows up, and is 27 rows (102.06 um) high inside a 141.12 by 144.90 um die. Its left edge, 20.16 um, lies on both the 0.48 and the 0.42 um track pitch.

The same run's check_setup listed ready_meta/D as unconstrained. The SDC bounded ready and rst_n with set_max_delay alone, and a D pin that sees only an unclocked input is not counted as constrained, although the bound was timed. Both ports now have an input delay of zero on clk for the bound to replace, and the timing readout of each corner stops when check_setup is not clean.
