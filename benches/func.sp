* func: whole macro, mid code, outputs at half supply

.param code=16
.include benches/dut.inc

.include benches/awake.inc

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
let ierr_pct = vecmax(abs(all_ua/5 - 1))*100
print isnk0_ua isnk1_ua isnk2_ua isnk3_ua isrc0_ua isrc1_ua isrc2_ua isrc3_ua
print ierr_pct
.endc
.end
