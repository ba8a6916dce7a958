# trim_dac: stepping the folding nodes misreads the unit current's range

Stepping fp and fn from vdd - 0.8 V to vdd - 0.35 V inside the transient of the block bench (benches/blocks/trim_dac.sp, tt) gave a unit current change of 0.49 %, against 0.08 % from a DC sweep. The 0.45 V step couples through the units' drain-gate capacitance into the ibias gate line, which settles with a time constant near 5 us, so the reading 1 us after the step was still mostly the kick. The bench takes the range figure from a static DC sweep instead.
