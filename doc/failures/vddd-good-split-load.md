# VDDD-good gate with a strong load for the wake

A gate with one 0.3/20 um load decided 13 to 42 ns after EN reached it, too slow for the wake row,
because the sense node's load capacitance and its small net current set the time. A second, short
load (0.3/2 um) and a second stack of eight times the width were therefore switched in only until the
gate read VDDD as good, so that the decision took 2 to 7 ns while the gate drew 1 to 2 uA awake.
The two loads differ in length, so the hysteresis came out anywhere from 9 to 76 mV over the corners,
and at fast_3p6V_105C and at ff, -40 C, 2.7 V ngspice stopped with 'timestep too small' on the sense
node while VDDD fell through the trip, with the strong pair's switch nodes floating.

Fix: one load of 0.3/10 um and the eight-device stack, with the hysteresis made by shorting the
bottom two devices of the stack once the gate reads good. The gate draws 2.2 to 4.3 uA awake and
decides in 2 to 8 ns, and no run has stopped on it.
