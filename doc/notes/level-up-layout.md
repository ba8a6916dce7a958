# level_up layout: setb split at the channel

The first extraction of the drawn level_up (`signoff extract signoff/level_up.toml level_up`) found 9 nets against the schematic's 8. The drains of MP1 and MN1 formed one net and the gates of MP2, MPO and MNO another, both where setb should be. The setb spine on Metal3 ran across the channel over the drains' Metal2 join, but it had vias only at its two ends on the gate tracks. Every spine now takes a list of the levels where it lands, and setb lands on the gate tracks above and below and on the drain join in the channel. The same extraction then matched, and the kit's deck found no DRC error.
