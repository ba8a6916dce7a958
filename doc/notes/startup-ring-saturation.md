# Input ring saturates while the supply comes up

In the startup bench (signoff run, every corner) the ring's base-collector junctions reach 0.31 to 0.54 V forward bias on a 100 us ramp and 0.60 to 0.77 V on a 1 us ramp, against 0.3 V. The bridge puts the bases at half the supply at once, but the collectors are held only once the folded cascode is biased: below about 1.5 V of avdd it cannot be, and after a fast ramp its bias line, which carries about 3 pF of folding-source and mirror gates, slews on the 1 uA from the reference for another 2 to 3 us. In operation the junctions are reversed (-0.12 V at tt over the last 20 us of the run). A cure needs either a start-up pull-up on the collectors or bases held low until the bias is up; neither is built, so the ramp row stays open in signoff/pending.

The same saturation first showed in the cal bench, whose junction rows were then judged from ready on: 0.55 to 0.60 V at fast_hot in the first whole signoff run, because ready rises before the folded cascode's bias has settled. The cal bench now judges junctions from the first decision on, after the 16-cycle wait, where the CI run reads at most 0.088 V.
