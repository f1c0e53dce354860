* loop: phase margin of the V-to-I loop, broken at the amplifier's INN

.param code=16
.include spice/wattle_core.sp

VDD VDD 0 {vdd}
VENH EN_H 0 {vdd}
VENB ENB_H 0 0
VKICK KICK 0 0

VREFS vref_src 0 1.2
RREF vref_src VREF 20k
CREF VREF 0 1p

* trim bits at VDD level
VT0 T0 0 {vdd*(floor(code)-2*floor(code/2))}
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* the core's V-to-I path and its mirror load, with their wire loads
XBM VBA EN_H ENB_H VDD 0 bm_bias
XAMP VREF INN G SETTLED VBA ENB_H VDD 0 vi_amp
XLAD G VR VBP T0 T1 T2 T3 T4 EN_H ENB_H VDD 0 vi_ladder
XCAS VBP VBN VBPC VBNC KICK EN_H ENB_H VDD 0 casc_bias
XFIL VBP VBPF SETTLED VBA VBN EN_H VDD 0 gate_filter
XDIST VBP VBPF VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD 0 dist
XWBM VBA 0 wl_bm_bias
XWAMP VREF VR G 0 wl_vi_amp
XWFIL VBPF SETTLED 0 wl_gate_filter
XWLAD VBP T0 T1 T2 T3 T4 0 wl_vi_ladder

.include benches/hold_half.inc

* loop break: DC closed through 1 GH, AC injected into INN through 1 F
LBREAK VR INN 1G
CINJ INN inject 1
VINJ inject 0 DC 0 AC 1

.control
set num_threads=1
ac dec 40 1 1g
let loop_gain = -v(VR)/v(INN)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
meas ac dc_gain_db find gain_db at=1
let pm_deg = 180 + phase_at_ugf
print pm_deg ugf_hz dc_gain_db
.endc
.end
