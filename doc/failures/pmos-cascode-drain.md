# Supply ripple reached the sources through their cascode drains

With the PMOS cascodes at 40u/1u in four fingers, each source output had about 12 fF of drain junction to the VDD well. A volt of ripple at 1 MHz pushes 75 nA through it straight into the output, 1.5 % of 5 uA, before any gate-line term.

Fix: every PMOS cascode is 10u/1u in two fingers, about 3 fF of junction, which alone would be 0.38 %/V at 1 MHz. The cascodes move from weak into moderate inversion, and casc_bias copies their density.

The psrr bench prints what reaches the outputs through their own drains with every gate line pinned in AC (`drain_floor_pct`): 0.80, 0.91 and 0.71 %/V at 1 MHz (typical, slow, fast, core extracted), on ISRC0. Beside the junction, each source drain has its overlap to VBPC, which follows VDD, and its extracted wiring.
