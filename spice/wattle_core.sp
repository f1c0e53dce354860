* wattle_core: analog core of wattle-bias

* estimated wire loads, one subcircuit a block, removed once the block is drawn
.subckt wl_bm_bias VBA VSS
* VBA is the budget of a route kept over the PMOS wells with VDD lines beside it, as dist's
* VBPF is, because VR follows VBA's capacitance to VSS; the drawn bm_bias must meet it.
C1 VBA VSS 2f
.ends wl_bm_bias

.subckt wl_vi_amp INP INN OUT VSS
C1 INP VSS 30f
C2 INN VSS 30f
C3 OUT VSS 30f
.ends wl_vi_amp

.subckt wl_gate_filter VBPF SETTLED VSS
* VBPF is the budget of a route guarded as dist's VBPF is, because the filtered line errs by its
* capacitance to VSS over its 1.1 pF to VDD; the drawn filter must meet it.
C1 VBPF VSS 0.1f
C2 SETTLED VSS 10f
.ends wl_gate_filter

.subckt wl_vi_ladder IREF T0 T1 T2 T3 T4 VSS
* IREF is the budget of a route guarded as dist's VBP and VBPF are, because VBP errs by its
* capacitance to VSS. Those lines extract at 0.06 and 0.33 fF to VSS, and the drawn ladder must
* meet the budget.
C1 IREF VSS 1f
C2 T0 VSS 20f
C3 T1 VSS 20f
C4 T2 VSS 20f
C5 T3 VSS 20f
C6 T4 VSS 20f
.ends wl_vi_ladder

.subckt wattle_core VREF EN_H ENB_H KICK T0 T1 T2 T3 T4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 VDD VSS

* V-to-I converter
XBM VBA EN_H ENB_H VDD VSS bm_bias
XAMP VREF VR G SETTLED VBA ENB_H VDD VSS vi_amp
XLAD G VR VBP T0 T1 T2 T3 T4 EN_H ENB_H VDD VSS vi_ladder

* filter of the mirror gate line of the sources and the PMOS copy
XFIL VBP VBPF SETTLED VBA VBN EN_H VDD VSS gate_filter

* cascode bias and mirror array; the pass device drains into VBP
XCAS VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS casc_bias
XDIST VBP VBPF VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD VSS dist

* wire loads
XWBM VBA VSS wl_bm_bias
XWAMP VREF VR G VSS wl_vi_amp
XWFIL VBPF SETTLED VSS wl_gate_filter
XWLAD VBP T0 T1 T2 T3 T4 VSS wl_vi_ladder

.ends wattle_core
