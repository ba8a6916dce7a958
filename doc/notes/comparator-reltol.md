# Comparator bench needs reltol 1e-5

At fast_hot the block bench stopped with "timestep too small" on the strobe node at 30 us under gear with reltol=1e-4, and the measures after that point kept stale values. With reltol=1e-3 it ran through but decided +1 mV as 0, because the voltage tolerance at 1.2 V common mode is larger than the input difference. The bench runs with method=gear and reltol=1e-5, which completes at every corner in about 5 s and keeps the 0.1 mV cases well inside the tolerance.
