# The Verilog simulation runs once a deck

An operating point ahead of the transient consumed the Icarus simulation inside d_cosim: the later transient printed "This VVP simulation has already run and can not be reused" and saw no ports. The cal bench therefore runs a single transient, and the offset before trim is taken from the first decision's integration, where code 32 with the rounding unit on gives the DAC no differential current.
