* casc_bias: wide-swing cascode gate bias

.subckt casc_bias VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS

* NMOS cascode gate: V_T + 2 V_ov of the sink M1, plus I R_m
XMPSA VBNC VBP psm VDD sg13_hv_pmos w=7u l=3.5u ; half the PMOS mirror M1, 2.5 uA
XMPSB psm VBP VDD VDD sg13_hv_pmos w=7u l=3.5u ; as XMPSA
XMNDA VBNC VBNC ndm VSS sg13_hv_nmos w=1u l=8u ; four times the sink M1 density, V_GS = V_T + 2 V_ov
XMNDB ndm VBNC nm VSS sg13_hv_nmos w=1u l=8u ; as XMNDA
XMPSD1 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; row end dummy
XMPSD2 VDD VDD VDD VDD sg13_hv_pmos w=7u l=3.5u ; row end dummy
XMNDD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=8u ; row end dummy
XMNDD2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=8u ; row end dummy
* 12 units of the ladder's 3.87 kOhm give the 116 mV margin as a resistor ratio
XRMN1 nm nm1 VSS rppd w=0.5u l=7.35u b=0
XRMN2 nm1 nm2 VSS rppd w=0.5u l=7.35u b=0
XRMN3 nm2 nm3 VSS rppd w=0.5u l=7.35u b=0
XRMN4 nm3 nm4 VSS rppd w=0.5u l=7.35u b=0
XRMN5 nm4 nm5 VSS rppd w=0.5u l=7.35u b=0
XRMN6 nm5 nm6 VSS rppd w=0.5u l=7.35u b=0
XRMN7 nm6 nm7 VSS rppd w=0.5u l=7.35u b=0
XRMN8 nm7 nm8 VSS rppd w=0.5u l=7.35u b=0
XRMN9 nm8 nm9 VSS rppd w=0.5u l=7.35u b=0
XRMN10 nm9 nm10 VSS rppd w=0.5u l=7.35u b=0
XRMN11 nm10 nm11 VSS rppd w=0.5u l=7.35u b=0
XRMN12 nm11 nm12 VSS rppd w=0.5u l=7.35u b=0
* open the replica asleep, when VBNC is parked at VDD
XMENN nm12 EN_H VSS VSS sg13_hv_nmos w=4u l=0.5u ; about 1 % of the 46 kOhm margin resistor

* PMOS cascode gate, the mirror image
XMNSA VBPC VBN nsm VSS sg13_hv_nmos w=4u l=8u ; half the NMOS mirror M1, 2.5 uA
XMNSB nsm VBN VSS VSS sg13_hv_nmos w=4u l=8u ; as XMNSA
XMPDA VBPC VBPC pdm VDD sg13_hv_pmos w=1.75u l=3.5u ; four times the source M1 density
XMPDB pdm VBPC pm VDD sg13_hv_pmos w=1.75u l=3.5u ; as XMPDA
XMNSD1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; row end dummy
XMNSD2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u ; row end dummy
XMPDD1 VDD VDD VDD VDD sg13_hv_pmos w=1.75u l=3.5u ; row end dummy
XMPDD2 VDD VDD VDD VDD sg13_hv_pmos w=1.75u l=3.5u ; row end dummy
* open the replica asleep, when VBPC is parked at VSS
XMENP pm0 ENB_H VDD VDD sg13_hv_pmos w=8u l=0.5u ; about 1 % of the margin resistor
XRMP1 pm0 pm1 VSS rppd w=0.5u l=7.35u b=0
XRMP2 pm1 pm2 VSS rppd w=0.5u l=7.35u b=0
XRMP3 pm2 pm3 VSS rppd w=0.5u l=7.35u b=0
XRMP4 pm3 pm4 VSS rppd w=0.5u l=7.35u b=0
XRMP5 pm4 pm5 VSS rppd w=0.5u l=7.35u b=0
XRMP6 pm5 pm6 VSS rppd w=0.5u l=7.35u b=0
XRMP7 pm6 pm7 VSS rppd w=0.5u l=7.35u b=0
XRMP8 pm7 pm8 VSS rppd w=0.5u l=7.35u b=0
XRMP9 pm8 pm9 VSS rppd w=0.5u l=7.35u b=0
XRMP10 pm9 pm10 VSS rppd w=0.5u l=7.35u b=0
XRMP11 pm10 pm11 VSS rppd w=0.5u l=7.35u b=0
XRMP12 pm11 pm VSS rppd w=0.5u l=7.35u b=0

* end units of the resistor array, shorted to VSS
* LVS drops shorted dummies on both sides, so these only keep the schematic true to the drawing.
XRD1 VSS VSS VSS rppd w=0.5u l=7.35u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=7.35u b=0

* start-up: while VBN is dead, pull VBPC down
* This keeps a dead VBN with VBPC near VDD from holding as a solution of the enabled core.
XMSU1 su VBN VSS VSS sg13_hv_nmos w=2u l=1u ; sinks far more than XMSU2 once VBN is up
XMSU2 su ENB_H VDD VDD sg13_hv_pmos w=0.5u l=40u ; keeps the awake cost near 0.1 uA
XMSU3 VBPC su VSS VSS sg13_hv_nmos w=1u l=2u ; outpulls the PMOS replica diode while VBN is dead
XMSU4 su ENB_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; only discharges a gate
XMSUK VBPC KICK VSS VSS sg13_hv_nmos w=1u l=2u ; as XMSU3, for the kick

* park the cascode gates on their conducting rails asleep
XMOFFN VBNC EN_H VDD VDD sg13_hv_pmos w=2u l=0.5u ; clears the cascode gate line well within a sleep
XMOFFP VBPC ENB_H VSS VSS sg13_hv_nmos w=2u l=0.5u ; same for VBPC

.ends casc_bias
