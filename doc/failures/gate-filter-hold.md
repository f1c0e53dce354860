# Gate-line filter: a collapsed bias and an early release

The fitted filter between VBP and the source gate line VBPF (`spice/gate_filter.sp`) failed twice on the way.

First, its resistor XFR copied a 0.5/10 um PMOS diode fed with 0.25 uA from VBN. At slow_2p7V_m40C the diode's |V_th| was 1.24 V, raised by its 1.1 V of source-to-well bias, while VBP sits only 1.56 V above VSS, so the sink went into triode and held the diode's gate VFG at 0.055 V. XFR's gate capacitance then tied VBPF to a node that follows VSS, and the output change per volt of VDD at 100 kHz rose to 4.3 %/V at slow (0.27 at typical). The diode now runs in weak inversion on a current copied from VBP (about 8 nA, half the copy, because the sink's output conductance returns through the diode into VBP), and XFR has a tenth of the diode's gate area at the same W/L. VFG stays above 0.2 V at slow, and the rows read 0.27 %/V at 100 kHz and 0.99 %/V at 1 MHz there.

Second, the bypass first opened about 2 us after the V-to-I loop held VR. At the fast corner VBPC was still slewing up from VSS behind its new gate capacitor for 5 us more, and the mirror devices' drain overlaps carried that into the line through its 3 MOhm, so ISRC0 stood 1.2 % low 10 us after the wake and the wake bench found an output that never returned. The hold capacitor XTC was made four times larger, so the bypass opened 9 to 12 us after EN (fast, typical, slow), and the outputs then moved by 0.05 to 0.10 % at the release. It was later moved to VDD and made larger again (`gate-filter-power-up.md`).
