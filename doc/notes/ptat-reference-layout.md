# ptat_reference layout: top-plate straps, nets without a spine, risers under the capacitors

The first DRC of the drawn reference (`signoff run signoff/ptat_reference.toml --only drc`) reported four TV1.d errors, TopMetal1 enclosure of TopVia1 below 0.42 um, one at each capacitor's top-plate strap. The strap was taken from cmfb, whose island lies on the far side of its plate from the strap's end, and here it ended 0.26 um past the cut on the island side. The strap now runs 0.7 um past the island's centre, and the same check passes.

A net whose terminals all land in one channel has no metal5 spine in the script. When the long output sinks (MOF, MOM, MOD) moved to a row of their own, `signoff extract signoff/ptat_reference.toml ptat_reference` found 33 nets in the layout against 30 in the schematic, because xf, xm and xd each stayed in two pieces, one in each row's channel. The same happened to p3 when MP3 joined the mirror rows and MP3C the cascode row. Every net that reaches two channels now has a spine, and the match is unique.

When the capacitors were moved over the npn array, `signoff run signoff/ptat_reference.toml --only drc,lvs` found c2 shorted to readyb and the match failed. The collector riser of the array, on its way up to the feeder zone, ran 0.3 um from the centre of the bottom-plate tab of CRB and met its metal3 pad. The capacitor group is now placed 1 um further right, which keeps every capacitor riser at least 0.9 um from the array's four risers.
