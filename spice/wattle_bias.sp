* wattle_bias: top of the bias-current macro

* estimated wire loads of the shifter and control outputs
.subckt wl_lvl_shift OUT VSS
C1 OUT VSS 20f
.ends wl_lvl_shift

.subckt wl_vddd_good ENI VSS
C1 ENI VSS 20f
.ends wl_vddd_good

.subckt wl_pwr_ctl EN_H ENB_H KICK VSS
C1 EN_H VSS 50f
C2 ENB_H VSS 50f
C3 KICK VSS 30f
.ends wl_pwr_ctl

.subckt wattle_bias VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE

* level shifters, 1.2 V logic to VDD
XLSEN EN ENL ENLB VDDD VDD VSS lvl_shift
XLST0 TRIM0 T0 T0B VDDD VDD VSS lvl_shift
XLST1 TRIM1 T1 T1B VDDD VDD VSS lvl_shift
XLST2 TRIM2 T2 T2B VDDD VDD VSS lvl_shift
XLST3 TRIM3 T3 T3B VDDD VDD VSS lvl_shift
XLST4 TRIM4 T4 T4B VDDD VDD VSS lvl_shift

* The enable passes only while VDDD is above every shifter's flip. The trim
* shifters are not gated and keep their code while VDDD is off.
XGOOD ENL ENI VDDD VDD VSS vddd_good

* enable buffers and kick
XPWR ENI EN_H ENB_H KICK VDD VSS pwr_ctl

* core enable read back for the sequencer
XSENSE ENI EN_H AWAKE VDDD VDD VSS en_sense

XCORE VREF EN_H ENB_H KICK T0 T1 T2 T3 T4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 VDD VSS wattle_core

* wire loads
XWENL ENL VSS wl_lvl_shift
XWEN ENI VSS wl_vddd_good
XWT0 T0 VSS wl_lvl_shift
XWT1 T1 VSS wl_lvl_shift
XWT2 T2 VSS wl_lvl_shift
XWT3 T3 VSS wl_lvl_shift
XWT4 T4 VSS wl_lvl_shift
XWPWR EN_H ENB_H KICK VSS wl_pwr_ctl

.ends wattle_bias
