# trim_dac: code-edge transients stall on the ibias node

With `.options method=gear reltol=1e-4` the block bench (benches/blocks/trim_dac.sp) stopped with "timestep too small, trouble with node ibias" 10 to 12 ns into a code edge at slow_cold and at fast_hot, and at tt for some maximum steps. The ibias node carries the gates of the master and all 64 units (about 10000 um2), is driven by a current, and the stall went away when ibias was held by a voltage source or the gate area was cut to a fifth, while longer switches, rshunt=1e12 and itl4=100 did not help. The bench now sets `chgtol=1e-16`, which runs all three corners, 10 ns and 50 ns edges and a mismatch seed in about 45 s on one thread; a top-level transient that switches the code meets the same node.
