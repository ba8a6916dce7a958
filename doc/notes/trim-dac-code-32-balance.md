# trim_dac: code 32 one unit off balance with round off

The first cut's block bench (benches/blocks/trim_dac.sp, tt) read diff_code32_round0 = +1.00 units and diff_code32_round1 = 0.00, and the cal bench with no mismatch held code 31 with 126 uV at tt, half a step. The 63 coded units split 32 to fp and 31 to fn at code 32, so with the rounding unit off every held level was an odd number of units and none was zero. A fixed unit now feeds fn, with the mirror device of a coded unit and a switch pair whose fn side is held on and whose fp side is a dummy held off. The block bench now reads -0.0001 units at code 32 with round off and -1.00 with round on, and the cal bench with no mismatch holds code 32 with 0.53 uV at tt and 1.1 uV at fast_hot.
