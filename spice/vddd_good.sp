* VDDD-good gate of the enable
.subckt vddd_good ENL ENI VDDD VDD VSS

* load of the sense node
XLOAD SENSE VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ; 2.2 to 4.3 uA awake; a longer load slows the wake decision as L squared

* The sense stack pulls against the load with VDDD on every gate. It is made of
* the shifters' pull-down length, so its trip follows their flip over process,
* supply and temperature, and sits 60 to 80 mV above it.
XS1 SENSE VDDD S1 VSS sg13_hv_nmos w=2u l=0.45u ; eight in series set the trip against XLOAD
XS2 S1 VDDD S2 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS3 S2 VDDD S3 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS4 S3 VDDD S4 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS5 S4 VDDD S5 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS6 S5 VDDD S6 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS7 S6 VDDD S7 VSS sg13_hv_nmos w=2u l=0.45u ; as XS1
XS8 S7 VDDD ARM VSS sg13_hv_nmos w=2u l=0.45u ; as XS1

* lower the release once good
XHYS S6 ENI ARM VSS sg13_hv_nmos w=1u l=0.45u ; shorts XS7 and XS8 for 23 to 32 mV of hysteresis

* arm only while the EN shifter holds EN
XARM ARM ENL VSS VSS sg13_hv_nmos w=2u l=0.45u ; no path from VDD asleep
XRST SENSE ENL VDD VDD sg13_hv_pmos w=0.5u l=0.4u ; returns SENSE to VDD within 1 ns of ENL falling

* The sense node rests at VDD, so a detector that has just been armed reads
* VDDD as bad until the stack has pulled SENSE down.
XIN ENI SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; pwr_ctl, en_sense and the wire, about 30 fF
XIP ENI SENSE VDD VDD sg13_hv_pmos w=1u l=0.4u ; twice the NMOS

.ends vddd_good
