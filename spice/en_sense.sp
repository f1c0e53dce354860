* Core enable readback on VDDD
.subckt en_sense ENI EN_H AWAKE VDDD VDD VSS

* The enable ENI is seen on VDD, where a skewed trip near VDD catches its fall
* well before pwr_ctl turns the core off. EN_H is seen on VDDD.
XNA ENI_LOW ENI VSS VSS sg13_hv_nmos w=0.3u l=4u ; weak side, puts the trip near VDD
XPA ENI_LOW ENI VDD VDD sg13_hv_pmos w=2u l=0.4u ; strong side of the skewed trip
XNC EN_H_LOW EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; full VDD on the gate
XPC EN_H_LOW EN_H VDDD VDDD sg13_hv_pmos w=1u l=0.4u ; 1.08 V of drive at slow, only loads two gates

* AWAKE high only while both are low
XPN1 MID EN_H_LOW VDDD VDDD sg13_hv_pmos w=2u l=0.4u ; two in series at 1.08 V into the sequencer pin
XPN2 AWAKE ENI_LOW MID VDDD sg13_hv_pmos w=2u l=0.4u ; as XPN1
XNN1 AWAKE EN_H_LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; slow path, for a core that loses VDD
XNN2 AWAKE ENI_LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ; fast path of every sleep, gate on VDD

.ends en_sense
