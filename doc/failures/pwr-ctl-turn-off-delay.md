# Turn-off delay in pwr_ctl lifted EN_H on a power-up

With the single VDDD-good gate, ENI falls within a few ns, and in the 1 us VDDD dip of the
`seqloop` bench AWAKE led the first output out of 1 % by only 1.45 ns at slow_2p7V_m40C, while
READY's cells on VDDD at the trip took 1.21 ns after AWAKE. The row still read 0 us, with 0.24 ns
to spare. The turn-off in pwr_ctl was therefore delayed: a 0.3/8 um pull-up on ENB_BUF (XI1P, from
1/0.4 um) put EN_H's fall 13 to 15 ns behind ENI and left the wake's edge as it was. On a power-up
with VDDD at 0 V (`r4_vdd_ramp`) the weak pull-up let ENB_BUF lag VDD, and EN_H rose to 0.19 V at
fast_3p6V_105C (0.05 V before) and 0.12 V at slow.

Fix: XI1P is 0.3/4 um and a 2/2 um PMOS gate capacitor (XI1C) from ENB_BUF to VDD lifts ENB_BUF
with VDD, as XBIAS does in the shifter. EN_H then falls 12.4 to 13.6 ns after ENI (`kick` bench),
rises 0.2 ns later than before on a wake, and peaks at 0.05 V on the fast power-up.
