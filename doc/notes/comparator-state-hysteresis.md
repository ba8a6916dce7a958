# Comparator offset followed the held decision

With the StrongARM outputs (yes, no) driving a NOR output latch directly, the tt offset search with no mismatch gave +0.109 mV with the output latch started at 1 and -0.109 mV with it started at 0, and the block bench at tt got two of the four 0.1 mV cases wrong. The NOR inputs load yes and no differently according to the state that the latch holds, so the first evaluation phase saw unequal capacitance. The latch outputs now drive a pair of sense inverters, which are always reset to the same state, and these set a NAND latch; the state-dependent offset is now within the 1.2 uV resolution of the search at tt and fast_hot.
