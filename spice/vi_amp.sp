* V-to-I error amplifier

.subckt vi_amp INP INN OUT SETTLED VBA ENB_H VDD VSS

* Bias the tail from VBA
xmt TAIL VBA VDD VDD sg13_hv_pmos w=4u l=2u ; one VBA unit for 2 uA

* Compare the inputs in their own well
* INN drives the diode side, so INN to OUT inverts and VR closes the loop negatively.
xm1 D INN TAIL TAIL sg13_hv_pmos w=16u l=2u ; W/L of 8 for gm, because only the loop gain at 1 MHz holds VR against supply ripple
xm2 X INP TAIL TAIL sg13_hv_pmos w=16u l=2u ; matched to xm1

* Load the first stage
xm3 D D VSS VSS sg13_hv_nmos w=6u l=1.5u ; W/L of 4 in moderate inversion, so xm6 sinks xm7's ripple current with little swing on X
xm4 X D VSS VSS sg13_hv_nmos w=6u l=1.5u ; matched to xm3

* Drive the pass gate
xm6a OUT X VSS VSS sg13_hv_nmos w=6u l=1.5u ; four copies of xm3 at 4 uA cancel the systematic offset
xm6b OUT X VSS VSS sg13_hv_nmos w=6u l=1.5u ; copy of xm3
xm6c OUT X VSS VSS sg13_hv_nmos w=6u l=1.5u ; copy of xm3
xm6d OUT X VSS VSS sg13_hv_nmos w=6u l=1.5u ; copy of xm3
xm7a OUT VBA VDD VDD sg13_hv_pmos w=4u l=2u ; two VBA units for 4 uA with V_SD,sat near 0.2 V
xm7b OUT VBA VDD VDD sg13_hv_pmos w=4u l=2u ; second VBA unit

* Sink SETTLED while the second stage conducts, which it does only while the loop holds VR
xms SETTLED X VSS VSS sg13_hv_nmos w=1.5u l=1.5u ; a quarter of one xm6 copy, beats the filter's 0.1 uA pull-up

* Compensate
* Keep Rz well under 100 kOhm. A larger one flattens the gain past the zero, so the loop crosses
* 0 dB beyond the second pole (43 deg of margin at 100 kOhm, fast corner).
xrz X Z VSS rppd w=0.5u l=90u ; 46 kOhm puts the zero above the unity-gain frequency
xcc Z OUT cap_cmim w=11u l=11u ; 0.18 pF for a loop near 10 MHz

* Hold the outputs low asleep
* VBA parked at VDD already turns off the tail and the load, so no EN_H switch is needed.
xmox OUT ENB_H VSS VSS sg13_hv_nmos w=1u l=0.6u ; small switch, pass gate to VSS
xmxx X ENB_H VSS VSS sg13_hv_nmos w=1u l=0.6u ; small switch, second-stage gate to VSS

.ends vi_amp
