# ptat_reference: probes of the extracted reference

With the reference extracted, the block bench and the startup bench lost their device probes of MP2 and MINJ, because the extraction renumbers every MOS device. The eight Q2 units lose their names as well: netgen merges them as parallel devices, and only Q1, which is unique in its connections, is named XQ1 in build/extracted/ptat_reference.spice.

The reference current is therefore read at the emitter of Q1. That is the MP2 current less the base currents of the Q2 units, and on the schematic at tt (block bench with both probes, `signoff sim signoff/ptat_reference.toml ptat_reference --corner tt --samples 0 --schematic` on a scratch copy of the deck) it read 2.4977 uA against 2.5016 uA at MP2. The injector current is read from a copy of MINJ in the bench, whose gate and drain follow the labelled nets st and nb through unity-gain controlled sources, so the copy draws nothing from the cell. In the same run the copy and MINJ both read 2.2956 fA. The nets st and nb are labelled in the layout for this reason.

Under signoff, the block bench's measure of a second rise of ready found nothing, which voids the run. The bench is listed with `may_fail = ["tsecond"]` in signoff/ptat_reference.toml, and the deck already keeps its default of -1 for that case.
