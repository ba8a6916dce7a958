# Operating point failed at slow_cold

A scratch deck of the core (ring, folded cascode and CMFB with ideal bias currents) converged at tt and fast_hot but failed at slow_cold after gmin and source stepping. The high-impedance nodes of the cascodes and the CMFB's dump node leave the matrix nearly singular in the cold. A 1 TOhm shunt on every node (rshunt=1e12, 1 pS) lets it converge and is set for every sign-off simulation in the configuration's spice options; it is a thousand times smaller than the output conductance.
