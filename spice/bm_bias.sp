* Beta-multiplier bias

.subckt bm_bias VBA EN_H ENB_H VDD VSS

* Mirror the core current
xmp1 VBA VBA VDD VDD sg13_hv_pmos w=4u l=2u ; VBA unit repeated in vi_amp, small so the VBA line stays near 0.14 pF
xmp2 VBN VBA VDD VDD sg13_hv_pmos w=4u l=2u ; same unit for 1:1

* Set 2 uA with a 1:4 pair and RS
xmn1 VBN VBN VSS VSS sg13_hv_nmos w=4u l=4u ; long, moderate inversion at 2 uA
xmn2 VBA VBN RS VSS sg13_hv_nmos w=16u l=4u ng=4 ; four fingers of xmn1 for the 1:4 ratio, sharing drains to halve their junction on VBA
xrs RS VSS VSS rppd w=0.5u l=100u ; 51 kOhm gives 2 uA at typical

* Sense a dead core
* The chain's gates are tied to VSS, not ENB_H. Asleep SU sits at VDD, so the chain carries no
* current anyway, and a falling ENB_H would couple SU down just as the injector should fire.
xmu1 VDD VSS SU1 VDD sg13_hv_pmos w=0.15u l=10u ; six in series give about 0.3 uA at every corner
xmu2 SU1 VSS SU2 VDD sg13_hv_pmos w=0.15u l=10u ; one of the six
xmu3 SU2 VSS SU3 VDD sg13_hv_pmos w=0.15u l=10u ; one of the six
xmu4 SU3 VSS SU4 VDD sg13_hv_pmos w=0.15u l=10u ; one of the six
xmu5 SU4 VSS SU5 VDD sg13_hv_pmos w=0.15u l=10u ; one of the six
xmu6 SU5 VSS SU VDD sg13_hv_pmos w=0.15u l=10u ; one of the six
xmsd SU VBN VSS VSS sg13_hv_nmos w=4u l=4u ; copy of xmn1, sinks 2 uA against the chain's 0.3 uA

* Inject into VBN while SU is high
xmse VDD EN_H SE VSS sg13_hv_nmos w=1u l=0.6u ; small switch that blocks the injector asleep
xmsi SE SU VBN VSS sg13_hv_nmos w=0.5u l=2u ; weak follower, 0.7 V below threshold once VBN is up

* Park the nodes asleep
* SU is parked at VDD so that the injector fires as EN_H rises. There is no kick on VBA, because
* it shortened the wake by only 20 ns in simulation and dipped the current when it ended.
xmpd1 VBA EN_H VDD VDD sg13_hv_pmos w=1u l=0.6u ; small switch, VBA to VDD
xmpd2 SU EN_H VDD VDD sg13_hv_pmos w=1u l=0.6u ; small switch, SU preset
xmnd1 VBN ENB_H VSS VSS sg13_hv_nmos w=1u l=0.6u ; small switch, VBN to VSS

.ends bm_bias
