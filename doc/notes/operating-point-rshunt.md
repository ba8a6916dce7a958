# Operating point failed at slow_cold

A scratch deck of the core (ring, folded cascode and CMFB with ideal bias currents) converged at tt and fast_hot but failed at slow_cold after gmin and source stepping. The cause was not isolated; the cascode and CMFB nodes of nanoamp-level conductance are the likely ones. A 1 TOhm shunt on every node (rshunt=1e12, 1 pS) lets it converge and is set for every sign-off simulation in the configuration's spice options. It is several hundred times smaller than the output conductance of about 0.8 nS that the 102 dB gain implies.
