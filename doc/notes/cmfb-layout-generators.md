# CMFB layout: generator cells that needed a workaround

The first input devices were drawn with a gate contact on one side only (topc 1, botc 0), so that the drain could leave the guard ring on Metal2 past the open side. Magic's full DRC reported 48 error areas of HV pFET spacing to tap (pSD.i1 with pSD.d1, 0.43 um), all on that open side. The generator moves the channel 0.095 um toward the missing contact but keeps the ring centred, which leaves 0.25 um from the gate to the tap. The devices are now drawn with both gate contacts and without gate vias (viagate 0). One via on the upper gate strip takes the gate out, and the drain passes over the lower strip on Metal2.

A serpentine rhigh from the generator (snake 1) was extracted by Magic as one resistor with both terminals on the same net and a width of 3.18 um. The resistors are therefore arrays of straight strips (nx) linked by Metal1 at their heads, and LVS adds the strips in series.

With their default vias, the generator's rotated 0.5 um NMOS and the rhigh heads carry Metal2 pads of 0.09 and 0.13 um2, below the 0.144 um2 Metal2 minimum area. The resistors are drawn with vias 0 and get a via only where a wire lands, and the mirror's unused source and drain pads are lengthened on Metal2.
