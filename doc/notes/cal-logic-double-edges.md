# Calibration took 74 cycles instead of 132

The first cal bench run at tt (signoff sim, cal, tt) ended the search after 74 clock cycles, with every phase about half its length. The adc_bridge into the logic had separate low and high thresholds, so each clock edge passed through x, and Icarus counts both 0 to x and x to 1 as rising edges. The bridge now has one threshold at half of dvdd, and the same run counts 132 cycles.
