* dist_dc: mirror array copy error, outputs at half supply

VDD VDD 0 {vdd}

* reference current drawn out of VBP, as the V-to-I pass device does
IREF VBP 0 5u

* cascode gates at the levels casc_bias sets, each behind 10 kOhm
VBPCS vbpc_src 0 {vdd-1.65}
RBPC vbpc_src VBPC 10k
VBNCS vbnc_src 0 1.7
RBNC vbnc_src VBNC 10k

* awake
VENH en_src 0 {vdd}
RENH en_src EN_H 10k
VENB enb_src 0 0
RENB enb_src ENB_H 10k

XDIST VBP VBP VBN VBPC VBNC ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ISNK3 EN_H ENB_H VDD 0 dist

.include benches/hold_half.inc

.control
set num_threads=1
op
let isnk0_ua = -i(VK0)*1e6
let isnk1_ua = -i(VK1)*1e6
let isnk2_ua = -i(VK2)*1e6
let isnk3_ua = -i(VK3)*1e6
let isrc0_ua = i(VS0)*1e6
let isrc1_ua = i(VS1)*1e6
let isrc2_ua = i(VS2)*1e6
let isrc3_ua = i(VS3)*1e6
let all_ua = vector(8)
let all_ua[0] = isnk0_ua
let all_ua[1] = isnk1_ua
let all_ua[2] = isnk2_ua
let all_ua[3] = isnk3_ua
let all_ua[4] = isrc0_ua
let all_ua[5] = isrc1_ua
let all_ua[6] = isrc2_ua
let all_ua[7] = isrc3_ua
let err_pct = vecmax(abs(all_ua/5 - 1))*100
print isnk0_ua isnk1_ua isnk2_ua isnk3_ua isrc0_ua isrc1_ua isrc2_ua isrc3_ua
print err_pct
.endc
.end
