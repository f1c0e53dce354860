# An operating point seeded with .nodeset proves no start-up

`benches/review/r1_nodeset.sp` seeds the operating point with VBPC at VDD and VBN at 0 through
`.nodeset`. ngspice takes a node set only as its first guess, and its gmin and source stepping
then found the normal solution with or without casc_bias's DC start-up (MSU1 to MSU4). The
bench could not show that the start-up was needless.

A transient released from an `.ic` that holds VBPC at VDD and VBN at 0 through the operating
point shows the zero state itself. On the schematic at typ_3p3V_27C, the previous casc_bias
without MSU1 to MSU4 was still at zero current 40 us after the release, and the first triode
replica, fed the same way, still after 20 ms. Both fed the VBPC column from VBN, so a dead VBN
left VBPC near VDD and every PMOS cascode off.

Fix: `benches/zero_state.sp` runs that transient for 500 us and prints the lowest output. The
VBPC column now takes its feed from VBP, which the V-to-I converter pulls low while the cascodes
are off, so a dead VBN no longer holds VBPC up, and the DC start-up is removed.

The bench still ends at zero current at fast_3p6V_105C, because the VBP filter's resistor takes
its gate bias from VBN and leaves VBPF near VDD while VBN is dead. That state is the filter's.
