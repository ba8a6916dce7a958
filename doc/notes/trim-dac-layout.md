# trim_dac layout: dummies in the gate ladder, small pads

The first drawn array put a dummy row at each end of the unit stack and left the 258th slot of the 129 two-finger rows as a spare finger with its drain on avdd, and it drew the master's 31 fingers as 16 full rows with one drain on avdd. The rows of each band share their gate contact strips, so every one of these dummies had its gate on ibias. `signoff extract signoff/trim_dac.toml trim_dac` then failed with 61 PMOS in the layout against 59 in the schematic, and 2 extra gates on ibias. LVS drops a dummy only when its drain, gate and source are one net, and it merged the remaining ones into one extra device for each length. The end rows of the array and of the master now sit 2.0 um from their neighbours instead of 1.44 um, with their own gate strips tied to the tap beside them, so they are on avdd throughout. The spare slot and the master's 32nd finger are left undrawn, and those two rows are single-finger devices.

The first run of the kit's deck (`signoff run signoff/trim_dac.toml --only drc,lvs`) reported 102 Metal1 areas under 0.09 um2 (M1.d) and 3 NWell enclosures of the driver tap under 0.62 um (NW.e1). The small areas were the source and drain pads of the 0.3 um wide drivers and the unused gate strips of the 0.45 um long ones. Widening the pads on both sides brought 216 Metal1 spaces under 0.18 um (M1.b) to the gate strips beside them. Each pad is now lengthened outward only, with a wider step after such a device, and each driver device has one gate contact, on the side of its gate lane. The tap's well is 1.0 um larger than the tap on every side. The same run then reads zero errors and a match.

With the drawn cell listed in swale_quad, the ac bench at tt (`signoff sim signoff/swale_quad.toml ac --corner tt --samples 0`) read 79.3 degrees of phase margin and 2.97 MHz, against 85.6 degrees and 3.01 MHz with the schematic. Rerunning that deck with the extracted cell's capacitors removed gave 85.5 degrees, with only the capacitors on the tail nets removed 85.1 degrees, and with only those between two tail nets 82.7 degrees. Each tail carries 100 to 190 fF of wiring, and it hangs on fp or fn through the on switch. Separating the fp and fn lanes with the avdd lane gained 0.2 degrees. The tail buses and tracks are now 0.2 um wide on a 1.2 um pitch instead of 0.3 um on 0.8 um, and the same bench reads 80.4 degrees and 2.98 MHz. Most of what is left is the tail buses' coupling to the gate ladder and their length, which only buses outside the array would cut, at about 6000 um2 more.

The 6-bit DAC's transient block bench (benches/blocks/trim_dac.sp) counted the 64 codes of that DAC and normalised to its 64 units, so it no longer fitted the 8-bit cell and was removed. The 8-bit DAC is read by benches/dac.sp at its operating points (balance, rounding step, mid-scale step and unit), and its switching runs in every calibration transient.
