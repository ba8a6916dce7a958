# Common-mode loop opened at cmc read 15 degrees too much margin

The cmloop bench used to copy the top level's instances and open the loop at cmc, between the cmfb output and the sink gates. When the loop was moved to the core's sense pins, with a series injection from outp and outn and the top level included as it is, the two breaks were run on the same schematic with code 32 and the rounding unit on, balanced at that time (signoff sim, cmloop and the old deck as a scratch bench, tt, slow_cold and fast_hot, round_on=1): the old one read 86.0, 86.5 and 85.1 degrees at tt, slow_cold and fast_hot, the new one 71.5, 73.7 and 67.5 degrees (crossover 233 against 274 kHz at tt). Sweeping both loops at fast_hot showed the cause: above about 400 kHz the old loop's magnitude rises again, to +14 dB at 10 MHz, because the source impedance at cmc (the cmfb's output diode, about 25 kOhm) is not small against the 1.6 pF of sink gates, so a series injection there no longer measures the loop. At the sense pins the source is the output node with its 5 pF, about 100 times the sense gates, and the loop falls cleanly through crossover. The new break is the one that signoff judges.
