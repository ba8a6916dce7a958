# ptat_reference layout: top-plate straps and nets without a spine

The first DRC of the drawn reference (`signoff run signoff/ptat_reference.toml --only drc`) reported four TV1.d errors, TopMetal1 enclosure of TopVia1 below 0.42 um, one at each capacitor's top-plate strap. The strap was taken from cmfb, whose island lies on the far side of its plate from the strap's end, and here it ended 0.26 um past the cut on the island side. The strap now runs 0.7 um past the island's centre, and the same check passes.

A net whose terminals all land in one channel has no metal5 spine in the script. When the long output sinks (MOF, MOM, MOD) moved to a row of their own, `signoff extract signoff/ptat_reference.toml ptat_reference` found 33 nets in the layout against 30 in the schematic, because xf, xm and xd each stayed in two pieces, one in each row's channel. The three nets now have spines, and the match is unique.
