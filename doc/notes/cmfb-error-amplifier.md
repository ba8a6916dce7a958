# CMFB error amplifier: first sizes

The error amplifier takes the sense current of both pairs from their vref current in an NMOS mirror, and the difference integrates on cmc through RZ and CC. The sinks are split into a fixed part on nb and a share on cmc. The sizes below were tried in scratch copies of the ac, cmloop and cal decks, with the folded_cascode and cmfb netlists replaced.

The first cut had 0.1 uA tails with 1.5 MOhm, shares of 1 x 16 um and a 2.4 pF capacitor. The cmloop deck, opened at the sense pins, read 58.7, 57.8 and 52.8 degrees at tt, slow_cold and fast_hot. The shares' gates put 105 fF on cmc, which with the 1.5 MOhm of RZ made a pole near 600 kHz. Shares of 0.5 x 8 um and a 1 x 8 um mirror brought cmc down to 70 fF and the margin to 69, 71 and 60 degrees, and 3.6 pF raised it to 73, 74 and 67 degrees.

Those 0.1 uA tails held the output common mode only while each output stayed within about 0.4 V of vref. With the ac deck's servo forcing a differential output, the common mode rose by 70 mV at 1.0 V and by 268 mV at 1.4 V, because both pairs were fully steered and the integrator no longer saw an error. Tails of 0.3 uA fixed the servo sweep, but the cal deck at fast_hot then ended the third output reset at 1.130 V. Before that reset the outputs rail at 3.06 and 0.23 V, the pair on outp is fully steered, and the common mode drifts up to 1.64 V. Pulling it back winds up CC by 0.24 V, and the common mode undershoots by 75 mV until the zero near 45 kHz lets CC recover. A larger CC alone gave 1.151 V at 7.2 pF and 1.164 V at 10.8 pF.

The cell now has 2.9 MOhm between the tails, so a pair stays in range to about 0.8 V from vref. The loop then keeps outp near 2.0 V while outn sits on its floor, and the common mode stays at 1.115 V through the rail instead of rising. RZ is 2.5 MOhm, so the zero sits near 18 kHz and less windup reaches the output. The same fast_hot run ends the third reset at 1.186 V, and the cmloop deck reads 73.7, 71.9 and 73.6 degrees.
