# Comparator layout: generated cells and extracted offset

The first full draw of the comparator failed DRC in the nmos rows (Act.b, pSD.j, Cnt.b) and LVS found decision shorted to avss. Magic names a generated cell by a short hash of its parameters, and sg13_hv_nmos with w 1, l 0.45, glc 1, grc 0 and sg13_hv_nmos with w 2, l 0.45, glc 1, grc 1 both hashed to sg13_hv_nmos_853TNG. The second set was drawn into the first one's cell, so MRO, MRY and the four nand nmos each held two overlapping transistors. The script now works out the name before it generates a cell, and on a clash it drops the generator's labels (doports 0), which changes the hash.

Neighbours in a row share one side of their guard rings. Where the two rings differ in height, their contact columns on the shared side do not line up, and the kit's deck reported Cnt.b along them. The shorter ring is drawn without contacts on a side that it shares with a taller one. With viagate 0 the generator's gate pads are 0.41 x 0.16 um, below the Metal1 minimum area, and a via on them lacks its 0.01 um enclosure, so both pads of every device are widened to 0.48 x 0.21 um.

The extracted comparator is far more sensitive to wiring than its schematic suggests. Adding 0.1 fF from dp to ground in the extracted netlist moves the offset found by the block bench's search by -1.6 mV at tt, and 0.1 fF on no moves it by -0.57 mV. With the pair tracks first drawn at their own heights and to their own extents, the search gave -0.19 mV at tt against -5 uV on the schematic, and two of the four 0.1 mV decisions were wrong (`signoff sim signoff/comparator.toml comparator --corner tt --samples 0`, extracted). The tracks now follow three rules. A pair whose nets stay on their own side shares one track split at the axis. A pair that crosses the axis takes two neighbouring tracks between two tracks of a net that is its own mirror image (tail or strobe_b). Every other track spans the widest extent of its channel. A drop of a pair reaches its partner's track as well, so that both cross the same tracks. The strobe_b tracks below the cross row were at first missing, because the strobe_b spine did not stop there, and the offset was then 1.06 mV. With them it was 0.36 mV.

The rest comes from Magic's 8 um side halo. dp and dn below the quad lie at different distances from the rows on either side, and the extraction gave dn 0.047 fF more than dp to the supplies and inputs. Setting those couplings equal in the extracted netlist brought the offset to 0.05 mV, while setting the couplings to strobe_b, tail and strobe equal changed nothing. dp's half of the split track below the cross row is therefore 0.23 um longer than dn's. The same search then gives -5 uV at tt, +5 uV at slow_cold and -15 uV at fast_hot, and no 0.1 mV decision is wrong at any corner (`signoff run -j 1 signoff/comparator.toml`). The balance holds only for this drawing, so it has to be found again whenever a track near dp or dn moves.
