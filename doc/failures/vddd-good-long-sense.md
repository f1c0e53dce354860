# VDDD-good gate with a long sense device lost its margin when hot

The first cut of the single VDDD-good gate sensed VDDD with one 1.6 to 1.8 um wide, 4 to 6 um long
NMOS against a 0.3/20 um PMOS load. At the three corners and at slow with VDD 3.6 V its trip sat 69
to 114 mV above the shifters' flip, but at ss, 105 C and 3.6 V only 23 mV above it: between -40 C
and 105 C the trip moved 140 mV and the shifters' flip 50 mV, because the long device's threshold
and mobility follow temperature differently from the shifters' 0.45 um pull-downs. The first sizing,
a 1/6 um sense device with a load of twice the current in hysteresis, also released at 1.26 V at slow
with VDD 3.6 V, above VDDD's 1.08 V minimum.

Fix: the sense device is a stack of eight 2/0.45 um NMOS, the length of the shifters' pull-downs.
The trip then stays 57 to 84 mV above the flip over the three corners, slow at 3.6 V, ss at 105 C
and 3.6 V, and ff at -40 C and 2.7 V (scratch runs of the gate alone, not kept).
