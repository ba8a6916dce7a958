# Input ring saturates while the supply comes up

In the startup bench (signoff run, every corner) the ring's base-collector junctions reached 0.31 to 0.54 V forward bias on a 100 us ramp and 0.60 to 0.77 V on a 1 us ramp, against 0.3 V. The bridge puts the bases at half the supply at once, but the collectors are held only once the folded cascode is biased. Below about 1.3 V of avdd the reference does not run, and the collectors float and follow the bases through the forward-biased junction, which carries only about 0.1 pA at 0.3 V. After a fast ramp the folded cascode's bias line, which carries about 3 pF of folding-source and mirror gates, slews on the 1 uA from the reference for another 2 to 3 us. In operation the junctions are reversed (-0.12 V at tt over the last 20 us of the run).

The same saturation first showed in the cal bench, whose junction rows were then judged from ready on: 0.55 to 0.60 V at fast_hot in the first whole signoff run, because ready rises before the folded cascode's bias has settled. The cal bench now judges junctions from the first decision on, after the 16-cycle wait, where the CI run reads at most 0.088 V.

## Cure

folded_cascode now holds each side's collectors on its bases (cp to bp, cn to bn) through two NMOS switches whose gate is a local hold signal, so the junction sits at 0 V and the ring's Vce is one Vbe until the cascode can take over. The switches work from the lowest supply that matters, because their gate is at avdd while their source is at most half of it. Hold is high unless the tail bias (a copy of nb, three times mnb) outweighs a weak pull-up and both bases are above about 0.9 V at tt. A MIM capacitor keeps the sense node at avdd through a 1 us ramp, and the hold driver is starved by nb, so hold falls over about 0.5 us. Opening the input switches and pulling the bases low was not chosen, because the bases would then jump to half the supply at release while vcg still sits a Vbe above a low emitter.

With the hold, the ring's largest forward bias through the ramp is 0.11 V, at about 0.8 V of avdd, and the startup bench reads at most 0.139 V over all npn13G2 (the reference's Q2, fast_hot, 1 ms ramp) at ramps of 1, 10, 100 and 1000 us, at every corner and at fast_hot with 3.0 V. On a 200 us fall of avdd, hold returns at 1.54 V (tt), 1.93 V (slow_cold) and 0.90 V (fast_hot). At fast_hot the reference runs down to about 1 V, so the cascode holds the collectors until then. After a 1 us fall hold comes back on the next ramp at about 0.8 V, and a dip to 1.2 or 1.5 V brings it back within 2 to 4 us at tt and slow_cold. The ring stays below 0.21 V forward bias through all of these scratch runs.
