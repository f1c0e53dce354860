* Source gate-line filter

.subckt gate_filter VBP VBPF SETTLED VBA VBN EN_H VDD VSS

* The filter resistor copies the V_SG of a diode in weak inversion, so it runs in triode at about
* n U_T over the diode's current, 3.5 to 5.7 MOhm, against the gate line's 1.1 pF to VDD. Its gate
* rides on VBP, so it couples VBPF to nothing that leaves VDD, and its small gate keeps VFG's
* own departure off the line.
XFR VBPF VFG VBP VDD sg13_hv_pmos w=0.3u l=3u ; W/L of XFD, a tenth of its gate
XFD VFG VFG VBP VDD sg13_hv_pmos w=1u l=10u ; diode at about 6 nA

* The diode's current is a copy of the reference, taken from VBP so that it needs no mirror line
* that the filtered line itself sets.
XFCA FC1 VBP VDD VDD sg13_hv_pmos w=0.15u l=10u ; two in series, 28 to 37 nA, about 1/160 of the reference
XFCB FN VBP FC1 VDD sg13_hv_pmos w=0.15u l=10u ; as XFCA
XFN FN FN VSS VSS sg13_hv_nmos w=1.2u l=10u ; diode of the sink, four times XFS1
XFS1 VFG FN VSS VSS sg13_hv_nmos w=0.3u l=10u ; a quarter of the copy, because the sink's output conductance returns through XFD into VBP

* Bypass the resistor asleep and until the V-to-I loop has held VR for 9 to 16 us
XFB VBPF BYPB VBP VDD sg13_hv_pmos w=0.3u l=0.45u ; 26 kOhm on, small so that its release step stays under 0.5 mV

* Time the hold on SETTLED, which vi_amp discharges at 0.25 uA while the loop holds VR
XTU SETTLED VBA VDD VDD sg13_hv_pmos w=1u l=8u ; about 0.1 uA from the bias line, charges it while the loop is starved
XTP SETTLED EN_H VDD VDD sg13_hv_pmos w=1u l=0.5u ; parks it high asleep
* The timing capacitor sits on VDD, so that SETTLED rises with VDD and the bypass is on through
* every power-up, even with EN high from the start.
XTC SETTLED VDD cap_cmim w=27u l=27u ; 1.1 pF, long enough for VBPC to settle behind its gate capacitor
XIP BYPB SETTLED VDD VDD sg13_hv_pmos w=0.5u l=1u ; turns the bypass off slowly, which halves its charge step
XIN BYPB SETTLED VSS VSS sg13_hv_nmos w=0.5u l=1u ; as XIP

.ends gate_filter
