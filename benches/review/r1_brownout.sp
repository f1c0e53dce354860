* r1_brownout: VDD 3.6 V down to 1.0 V and back, EN high

.param code=16
.include benches/dut.inc
.include benches/loads.inc

VDD VDD 0 PWL(0 3.6 20u 3.6 120u 1.0 140u 1.0 240u 3.6)
VLOAD VLOAD 0 PWL(0 3.6 20u 3.6 120u 1.0 140u 1.0 240u 3.6)
VDDD VDDD 0 {vddd}
VENS en_src 0 {vddd}
REN en_src EN 1k

.control
set num_threads=1
tran 20n 270u 0 50n

* lowest output before the dip and after the return
let before_ua = 1e9
let after_ua = 1e9
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  meas tran level_before avg i($name) from=15u to=20u
  meas tran level_after avg i($name) from=265u to=270u
  if level_before*1e6 < before_ua
    let before_ua = level_before*1e6
  end
  if level_after*1e6 < after_ua
    let after_ua = level_after*1e6
  end
end
print before_ua after_ua
.endc
.end
