* Level shifter, VDDD to VDD
.subckt lvl_shift IN OUT OUTB VDDD VDD VSS

* invert IN on VDDD
XINN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one 4 um gate
XINP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ; about twice the NMOS for a centred trip

* pull down either side
XPDB OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; five times XLDB at ss, -40 C, 3.6 V, VDDD 1.08 V
XPD OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; same as XPDB

* cross-couple the loads
XLDB OUTB OUT VDD VDD sg13_hv_pmos w=0.5u l=2u ; wider than XLD so the latch comes up with OUT low
XLD OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=2u ; an eighth of XPD at the same point

* The keeper holds OUT low while VDDD is at 0 V and neither pull-down is
* driven, so a trim bit keeps its code. A high OUT holds on its own, because
* XPDB leaks more than XLDB.
XKEEP OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ; also biases the power-up state

* bias the power-up state
XBIAS VDD OUTB VDD VDD sg13_hv_pmos w=4u l=10u ; gate capacitor that lifts OUTB with a rising VDD

.ends lvl_shift
