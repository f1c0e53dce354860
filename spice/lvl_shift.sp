* Level shifter, VDDD to VDD
.subckt lvl_shift IN OUT OUTB ARMB VDDD VDD VSS

* invert IN on VDDD
XINN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one 4 um gate
XINP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ; about twice the NMOS for a centred trip

* pull down either side
XPDB OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; five times XLDB at ss, -40 C, 3.6 V, VDDD 1.08 V
XPD OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; same as XPDB

* cross-couple the loads
XLDB OUTB OUT VDD VDD sg13_hv_pmos w=0.5u l=2u ; wider than XLD so the latch comes up with OUT low
XLD OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=2u ; an eighth of XPD at the same point

* The keeper holds OUT low while VDDD is at 0 V. Neither pull-down is driven
* then, and OUT would float once the gate below has pulled it low.
XKEEP OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ; also biases the power-up state

* bias the power-up state
XBIAS VDD OUTB VDD VDD sg13_hv_pmos w=4u l=10u ; gate capacitor that lifts OUTB with a rising VDD

* sense VDDD
XSENSE FORCE VDDD VSS VSS sg13_hv_nmos w=1u l=1u ; releases FORCE at VDDD of 0.45 to 0.7 V, below the flip of XPDB

* The pull-up conducts only while OUT is high, and eighteen 10 um devices hold
* it to 0.2 uA at the fast corner. The switch is placed at the bottom, so the
* stack rests at VDD while OUT is low and leaves no charge to drain in sleep.
XPU0 STACK0 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ; 18 in series at L = 10 um
XPU1 STACK1 VSS STACK0 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU2 STACK2 VSS STACK1 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU3 STACK3 VSS STACK2 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU4 STACK4 VSS STACK3 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU5 STACK5 VSS STACK4 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU6 STACK6 VSS STACK5 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU7 STACK7 VSS STACK6 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU8 STACK8 VSS STACK7 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU9 STACK9 VSS STACK8 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU10 STACK10 VSS STACK9 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU11 STACK11 VSS STACK10 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU12 STACK12 VSS STACK11 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU13 STACK13 VSS STACK12 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU14 STACK14 VSS STACK13 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU15 STACK15 VSS STACK14 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU16 STACK16 VSS STACK15 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0
XPU17 ARMED OUTB STACK16 VDD sg13_hv_pmos w=0.3u l=10u ; as XPU0, switched by OUTB
* Armed only while ARMB is low, which the top ties to the EN shifter's OUTB,
* so a trim bit left high draws nothing asleep.
XARM FORCE ARMB ARMED VDD sg13_hv_pmos w=0.3u l=1u ; short, adds little to the stack
* Hold FORCE low while disarmed. With VDDD at 0 V nothing else drives it, and a
* floating FORCE can fight a trim latch that came up high.
XDISARM FORCE ARMB VSS VSS sg13_hv_nmos w=0.3u l=1u ; only discharges a gate

* force OUT low
XFORCE OUT FORCE VSS VSS sg13_hv_nmos w=1u l=0.45u ; beats XLD with a full gate

.ends lvl_shift
