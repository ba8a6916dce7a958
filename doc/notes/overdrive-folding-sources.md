# Ring saturated at 0.5 V input in the cold

The first crossing run (make crossings) read overdrive_vbc at 0.725 V against 0.3 V at slow_mos_fast_passives (ss MOS, bcs passives, -40 C, 3.0 V), and slow_cold came within 18 mV of losing its reverse bias. At +0.5 V the whole tail, 5.5 times the bias current, flows in side A, while each folding source gave 5 times the bias current. At that crossing fp fell from 2.46 V to 1.03 V between 0.45 and 0.5 V of input, the collector cascode lost its drain and cp fell to 1.02 V under a 1.75 V base. The folding sources now have five fingers (6.25 times the bias current, 6.23 against 5.72 uA of tail at tt and 5.36 against 4.89 uA at that crossing), and the sinks' fixed part six fingers, with the cmc share doubled to 1 x 8 um so that it still carries about a sixth of the sink (0.66 uA at tt). Sinks of seven fingers left the share almost off, and eight turned it off and lost the common-mode loop. With the new sizes the same crossing reads -0.012 V and every crossing and corner is reversed (signoff sim benches/crossings.toml overdrive at the eight crossings and the three corners), and on the schematic gain is 93.7 to 94.9 dB, the common-mode error is below 0.22 mV, and the cmloop margin is 62.0, 65.0 and 68.8 degrees at slow_cold, tt and fast_hot, crossover 255 to 299 kHz (signoff sim, ac and cmloop, the three corners).

The two base-sensing devices of the start-up hold were a series stack, so the lower base had to stand about two thresholds above ground; they are now in parallel, which holds the same release on every ramp (signoff sim, startup at 1 us to 1 ms at the three corners and at 3.0 V: largest forward bias 0.139 V).
