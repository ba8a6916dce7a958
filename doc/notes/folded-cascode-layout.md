# Folded cascode layout: pair wiring and array rows

The first full extraction of the drawn block (signoff extract on a scratch analog configuration) read 40.6 fF of wiring on fp against 42.1 fF on fn, and 22.1 fF on outn against 20.7 fF on outp. The coupling table showed two causes. A track ended at its last finger or spine, so a track and its mirror image did not always have the same length. The sinks' rows are not mirror images of each other, and the sinkp track beside fn ran 11 um further than the sinkn track beside fp. The bp track beside outn also ran 12 um further than bn beside outp. The spines that leave the band (ibias, nb, bp and bn) crossed only its lower half as well. Each band track now spans the union of its own length and its mirror's, and those spines run the band's full height. The same extraction then reads 42.64 and 42.75 fF on fp and fn, 22.18 fF on both outputs, and 4.32 and 4.43 fF on cp and cn.

Five fingers a side cannot be both mirrored about the axis and centred on it in rows of equal height. With three fingers in each outer row (A B A above, B A B below) and two in each inner row (B B above, A A below), the two centroids meet only when the outer rows sit at twice the inner rows' height. The rows are therefore 9.4 and 18.8 um from the axis, which leaves 1.5 um unused in the axis channel. The sinks' six fingers a side sit in rows that are each symmetric about the axis (A B A outside, B A B inside). That centres both sinks at any row height, but it does not mirror sinkn onto sinkp.

Magic's own check of the first band flagged four things. Via cuts painted at the full size of their metal had no end enclosure. Metal2 landings of 0.09 um2 were under the 0.144 um2 minimum. The metal1 of the tap contacts ended with the contact. A 0.15 um notch lay between a pad and the lead beside it. The script now paints each metal first and a 0.2 um cut last, and makes the middle metal of a landing 0.4 um square. The rail metal runs 0.05 um past the contacts, and the leads stay 0.45 um from the pads.
