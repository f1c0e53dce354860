# Gate-line filter passed the ripple it was meant to stop

The first filter between VBP and the source gate line VBPF was a long PMOS (0.3u/20u) with its gate at VSS. Its gate capacitance, about 9 fF on the VBPF side, tied the filtered line to VSS, so above the filter's pole VBPF followed a divider of that capacitance and the gate line's 1.5 pF. The output change per volt of VDD rose from 1.04 to 3.8 %/V at 100 kHz (typical, schematic). A later trial showed the same with a plain 2 fF wire load from VBPF to VSS: 0.62 %/V at 100 kHz against 0.07 %/V without it.

Change: the filter PMOS took its gate from two PMOS diodes below VDD (fed by 0.6 uA from VBN), so its gate capacitance rode on VDD, and every device on VBPF was a PMOS in the VDD well. In dist, VDD guard lines on the same metal brought VBPF's capacitance to VSS from 2.0 fF to 0.014 fF, because Magic charges an edge's fringe to the substrate unless a same-plane neighbour sits within 8 um. The figure then fell to 0.15 %/V at 100 kHz and 0.57 %/V at 1 MHz (typical, schematic). The filter was later left unfitted (see the ramp note).
