* casc_dc: cascode compliance, outputs 0.8 V from their rail against half supply

VDD VDD 0 {vdd}

* mirror M1 diode stacks, 5 uA each
IBP VBP 0 5u
XMPBA VBP VBP pbm VDD sg13_hv_pmos w=14u l=3.5u
XMPBB pbm VBP VDD VDD sg13_hv_pmos w=14u l=3.5u
IBN VDD VBN 5u
XMNBA VBN VBN nbm 0 sg13_hv_nmos w=8u l=8u
XMNBB nbm VBN 0 0 sg13_hv_nmos w=8u l=8u

* awake with KICK idle, each pin behind 10 kOhm
VENH en_src 0 {vdd}
RENH en_src EN_H 10k
VENB enb_src 0 0
RENB enb_src ENB_H 10k
VKICK kick_src 0 0
RKICK kick_src KICK 10k

XCASC VBP VBN VBPC VBNC KICK EN_H ENB_H VDD 0 casc_bias

* cascoded sinks, one at 0.8 V and one at half supply
XMN2L snk_low VBNC nl 0 sg13_hv_nmos w=10u l=1u ng=2
XMN1LA nl VBN nlm 0 sg13_hv_nmos w=8u l=8u
XMN1LB nlm VBN 0 0 sg13_hv_nmos w=8u l=8u
VSNKL snk_low 0 0.8
XMN2H snk_half VBNC nh 0 sg13_hv_nmos w=10u l=1u ng=2
XMN1HA nh VBN nhm 0 sg13_hv_nmos w=8u l=8u
XMN1HB nhm VBN 0 0 sg13_hv_nmos w=8u l=8u
VSNKH snk_half 0 {vdd/2}

* cascoded sources, one at 0.8 V below VDD and one at half supply
XMP2L src_low VBPC pl VDD sg13_hv_pmos w=10u l=1u ng=2
XMP1LA pl VBP plm VDD sg13_hv_pmos w=14u l=3.5u
XMP1LB plm VBP VDD VDD sg13_hv_pmos w=14u l=3.5u
VSRCL src_low 0 {vdd-0.8}
XMP2H src_half VBPC ph VDD sg13_hv_pmos w=10u l=1u ng=2
XMP1HA ph VBP phm VDD sg13_hv_pmos w=14u l=3.5u
XMP1HB phm VBP VDD VDD sg13_hv_pmos w=14u l=3.5u
VSRCH src_half 0 {vdd/2}

.control
set num_threads=1
op
let isnk_low_ua = -i(VSNKL)*1e6
let isnk_half_ua = -i(VSNKH)*1e6
let isrc_low_ua = i(VSRCL)*1e6
let isrc_half_ua = i(VSRCH)*1e6
let snk_pct = abs(isnk_low_ua/isnk_half_ua - 1)*100
let src_pct = abs(isrc_low_ua/isrc_half_ua - 1)*100
let both_pct = vector(2)
let both_pct[0] = snk_pct
let both_pct[1] = src_pct
let comp_pct = vecmax(both_pct)
let vbpc = v(VBPC)
let vbnc = v(VBNC)
print isnk_low_ua isnk_half_ua isrc_low_ua isrc_half_ua vbpc vbnc
print snk_pct src_pct
print comp_pct
.endc
.end
