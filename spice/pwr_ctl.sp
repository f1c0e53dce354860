* Enable buffers and wake kick
.subckt pwr_ctl ENI EN_H ENB_H KICK VDD VSS

* buffer ENI
XI1N ENB_BUF ENI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; light load on ENI
XI1P ENB_BUF ENI VDD VDD sg13_hv_pmos w=0.3u l=4u ; with XI1C turns the core off 12 to 14 ns after ENI falls, behind AWAKE and READY
XI1C VDD ENB_BUF VDD VDD sg13_hv_pmos w=2u l=2u ; gate capacitor that lifts ENB_BUF with a rising VDD, so EN_H stays low on a power-up
XI2N EN_BUF ENB_BUF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; drives one driver and the delay resistor
XI2P EN_BUF ENB_BUF VDD VDD sg13_hv_pmos w=1u l=0.4u ; twice the NMOS

* drive EN_H and ENB_H
XENN EN_H ENB_BUF VSS VSS sg13_hv_nmos w=2u l=0.45u ; 3 ns to half swing into 1 pF
XENP EN_H ENB_BUF VDD VDD sg13_hv_pmos w=4u l=0.4u ; twice the NMOS
XENBN ENB_H EN_BUF VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XENN
XENBP ENB_H EN_BUF VDD VDD sg13_hv_pmos w=4u l=0.4u ; as XENP

* The kick width is the time RAMP takes to reach the detector's trip, about
* 0.65 RC. RAMP is emptied as soon as ENI falls, so a quick re-enable still
* gets a whole kick.
XR EN_BUF RAMP VSS rppd w=0.5u l=150u b=9 ; 0.77 MOhm typical, ten 150 um segments
XC RAMP VSS cap_cmim w=27u l=27u ; 1.1 pF, RC near 0.85 us
XRST RAMP ENB_BUF VSS VSS sg13_hv_nmos w=1u l=0.45u ; empties XC well within 0.3 us

* detect the end of the kick
XDETN OPEN RAMP VSS VSS sg13_hv_nmos w=0.3u l=2u ; trips near VDD/2 with XDETP
XDETP OPEN RAMP VDD VDD sg13_hv_pmos w=0.6u l=2u ; long L limits the current while RAMP crosses

* gate the kick with the enable
XNA1 PULSEB EN_BUF NAND_MID VSS sg13_hv_nmos w=1u l=0.45u ; series pair, twice the inverter NMOS
XNA2 NAND_MID OPEN VSS VSS sg13_hv_nmos w=1u l=0.45u ; as XNA1
XNP1 PULSEB EN_BUF VDD VDD sg13_hv_pmos w=1u l=0.4u ; parallel pair
XNP2 PULSEB OPEN VDD VDD sg13_hv_pmos w=1u l=0.4u ; as XNP1

* drive KICK
XKN KICK PULSEB VSS VSS sg13_hv_nmos w=1u l=0.45u ; a few ns into 0.2 pF
XKP KICK PULSEB VDD VDD sg13_hv_pmos w=2u l=0.4u ; twice the NMOS

.ends pwr_ctl
