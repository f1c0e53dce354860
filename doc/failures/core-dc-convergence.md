# Whole-macro operating point did not converge

The first whole-macro runs reached their operating point only through ngspice's fallback transient, and 18 of 30 mismatch samples failed there with "timestep too small". The log showed singular-matrix warnings on internal nodes that no device drives in the solved state, such as the nodes of the shifter's long pull-up stack and of the switched margin resistors in casc_bias.

Fix: every simulation runs with `rshunt=1e13`, a 10 TOhm conductance from each node to ground. With it the failing sample solves in 2 s. The power-down operating point of the whole macro moves by 0.26 to 0.34 nA with it (0.33 nA at typical, 5.71 nA against 5.37 nA at the fast corner), which is well inside the 100 nA limit and is left in the figures.
