# The kick and XMCN held the slow wake at 1.90 us

Once XMCN (6u/10u) was added on VBNC, the wake bench read 1.74, 1.90 and 1.68 us (typical,
slow, fast, core extracted). XMNK pulled the foot of the VBNC column to VSS, so VBNC fell to
about 0.55 V during the kick and to 0.50 V when KICK fell. It stayed there until VBN and the
feed came up, and the NMOS reference in dist, with its cascode starved, lifted VBN about 80 mV
over its final value. The sinks then overshot by about 28 % and settled last.

The attempts below were run on the extracted casc_bias netlist with the device edited in it,
in the wake deck at slow_2p7V_m40C unless named.

| Attempt | Wake (us) | Why it failed |
|---|---|---|
| XMNK made 0.5u/20u, a current-limited kick | 1.91 | VBNC still fell to 0.5 V after KICK fell |
| XMNK made 0.5u/40u | 1.89 | VBNC at 0.65 V, the same overshoot of VBN |
| XMCN made 4u/10u, kick unchanged | 1.88 | little gain |
| XMCN removed, kick unchanged | 1.80 | loses the VBNC ripple budget |
| Kick through a diode 1u/1u, XMCN 6u/10u | 1.90 (1.55 typical, 1.55 fast) | see below |
| Kick through a diode 1u/4u | 1.93 | a deeper dip when VBN rises |
| Kick through a diode 1u/1u, XMCN 12u/10u | 1.96 | a smaller dip but a slower recovery |

With the diode the kick leaves VBNC at about 1.45 V at slow, near its final 1.41 V, and VBN no
longer overshoots. When VBN rises, though, the M1 copy of the column turns on before the
PMOS feed, and VBNC dips to about 1.17 V. XMCN then sets how fast it recovers, so a smaller
XMCN helps at slow.

Fix: the diode kick with XMCN at 3u/10u. The wake is 1.40, 1.87 and 1.54 us, and VBNC's
ripple is 2.46, 2.63 and 2.38 % of VDD's at 1 MHz (typical, slow, fast, core extracted). The
slow wake is not back to 1.8 us. From about 31.9 us on, every output also creeps by about
0.5 % toward its value before the sleep, the sources too, so the sinks have half of the 1 %
window left at slow.
