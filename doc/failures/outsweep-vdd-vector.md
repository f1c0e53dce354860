# Output sweep read the node VDD as its supply parameter

The output sweep needs half the supply inside `.control` to pick the half-supply point. A `.csparam` named `vdd` was shadowed by the node vector `v(vdd)`, which has one value for each sweep point, so the index was a vector and ngspice stopped with "half_index is not of length 1".

Fix: the parameter is passed as `supply`, a name that no node uses.
