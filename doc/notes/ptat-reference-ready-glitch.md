# ptat_reference: ready rose during a 1 us supply ramp

In the ptat_reference block bench at tt with a 1 us ramp, the first ready detector raised ready at avdd = 1.65 V and dropped it again at 3 us. It combined the start-up node and the supply comparator in a NOR gate, and both inputs were wrong early in the ramp: the 11 MOhm divider lagged avdd through its own capacitance, and the comparator output floated before the core had current. The divider is now fed from a PMOS copy of the core current, so its tap stays at 0 V while the core is off, and the comparator output is held low by the start-up node until the core runs.
