# The core's netlist kept a block's old ports

After the cmfb schematic was merged with its error amplifier, make rebuilt the block netlists but build/xschem/ota_core.spice still held the old cmfb, and the ac bench at tt read the old common-mode error (23.8 mV). xschem's make_symbol leaves an existing .sym in place, so the symbol kept its old time stamp, was remade on every run, and never made the core's netlist out of date. The rule now removes the symbol before make_symbol, and the core's netlist depends on the blocks' schematics as well; the next run read 1.02 mV. When the folded cascode later gained the ports bp and bn, the check for unnamed nets stopped the build until the core schematic's labels were moved to the new pins.
