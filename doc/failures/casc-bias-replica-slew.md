# The triode replica slowed the wake

The first replica of the set-margin revision fed the VBNC column (M2 copy, margin resistor, M1
copy at 0.91 of the sink density) from a PMOS on VBP, and the VBPC column from an NMOS on VBN.
The margins were right, but the wake grew to 2.1 to 2.7 us on the schematic, and at
slow_2p7V_m40C one run never returned within 1 %. Two things caused it:

- The M1 copy can pull VBNC down from its parked VDD by only its saturation current less the
  feed, a tenth of 2.5 uA, and only once VBN is fully up. While VBNC fell, every sink's M2
  source fell with it, and the charge of that node came out of the output current.
- After the kick the VBPC column pulled VBPC above its final value while VBN, and with it the
  feed, was still low. The PMOS cascodes starved, VBP sagged, and the bypass of the VBP filter
  ended before the core had settled.

Parking VBNC at VSS, a diode clamp on VBNC and a lower density ratio of 0.71 were tried on the
schematic and gave 1.6 to 2.0 us at best. A clamp low enough to help took 30 to 50 mV off the sink margin at
fast_3p6V_105C.

Fix: each column takes its feed from its own mirror line, VBNC's from VBN through a local PMOS
mirror and VBPC's from VBP through a local NMOS mirror, so a column and its feed rise together.
KICK also pulls the foot of the VBNC column down (XMNK), which brings VBNC near V_GS2 during the
kick. The wake is 1.55, 1.68 and 1.45 us on the schematic (typical, slow, fast).
