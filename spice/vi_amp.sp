* V-to-I error amplifier

.subckt vi_amp INP INN OUT VBA ENB_H VDD VSS

* Bias the tail from VBA
xmt TAIL VBA VDD VDD sg13_hv_pmos w=4u l=2u ; one VBA unit for 2 uA

* Compare the inputs in their own well
* INN drives the diode side, so INN to OUT inverts and VR closes the loop negatively.
xm1 D INN TAIL TAIL sg13_hv_pmos w=4u l=4u ; W/L of 1 keeps gm low, so a small Cc sets the bandwidth and the slew stays high
xm2 X INP TAIL TAIL sg13_hv_pmos w=4u l=4u ; matched to xm1

* Load the first stage
xm3 D D VSS VSS sg13_hv_nmos w=2u l=4u ; 1 uA, long for matching
xm4 X D VSS VSS sg13_hv_nmos w=2u l=4u ; matched to xm3

* Drive the pass gate
xm6a OUT X VSS VSS sg13_hv_nmos w=2u l=4u ; four copies of xm3 at 4 uA cancel the systematic offset
xm6b OUT X VSS VSS sg13_hv_nmos w=2u l=4u ; copy of xm3
xm6c OUT X VSS VSS sg13_hv_nmos w=2u l=4u ; copy of xm3
xm6d OUT X VSS VSS sg13_hv_nmos w=2u l=4u ; copy of xm3
xm7a OUT VBA VDD VDD sg13_hv_pmos w=4u l=2u ; two VBA units for 4 uA with V_SD,sat near 0.2 V
xm7b OUT VBA VDD VDD sg13_hv_pmos w=4u l=2u ; second VBA unit

* Compensate
xrz X Z VSS rppd w=0.5u l=120u ; 61 kOhm puts the zero above the unity-gain frequency
xcc Z OUT cap_cmim w=12u l=12u ; 0.22 pF for a 4 MHz loop and 9 V/us at 2 uA

* Hold the outputs low asleep
* VBA parked at VDD already turns off the tail and the load, so no EN_H switch is needed.
xmox OUT ENB_H VSS VSS sg13_hv_nmos w=1u l=0.6u ; small switch, pass gate to VSS
xmxx X ENB_H VSS VSS sg13_hv_nmos w=1u l=0.6u ; small switch, second-stage gate to VSS

.ends vi_amp
