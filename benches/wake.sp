* wake: settle awake, sleep 20 us, wake, and time the return

.param code=16
.include benches/dut.inc
.include benches/loads.inc

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VLOAD VLOAD 0 {vdd}

* enable: high, low at 10 us, high again at 30 us
VENS en_src 0 PWL(0 {vddd} 10u {vddd} 10.002u 0 30u 0 30.002u {vddd})
REN en_src EN 1k

.control
set num_threads=1
tran 5n 40u 0 10n

* supply currents awake, before the sleep, and in its last 5 us
meas tran ivdd avg i(VDD) from=8u to=10u
meas tran ivdd_sleep avg i(VDD) from=25u to=30u
let source_sum = i(VS0) + i(VS1) + i(VS2) + i(VS3)
meas tran isources avg source_sum from=8u to=10u
let iact_ua = (-ivdd - isources)*1e6
let ipd_na = -ivdd_sleep*1e9
print iact_ua ipd_na

* VDDD current asleep, the shifters' inputs and the enable readback
meas tran ivddd_sleep avg i(VDDD) from=25u to=30u
let ipd_vddd_na = -ivddd_sleep*1e9
print ipd_vddd_na

* the same readings with the sink loads returned to VDD, which sits at the same voltage
meas tran iload avg i(VLOAD) from=8u to=10u
meas tran iload_sleep avg i(VLOAD) from=25u to=30u
let iact_vdd_loads_ua = iact_ua - iload*1e6
let ipd_vdd_loads_na = ipd_na - iload_sleep*1e9
print iact_vdd_loads_ua ipd_vdd_loads_na

* inrush of the EN edge, peak and charge in its first 20 ns
meas tran inrush_peak min i(VDD) from=30u to=30.05u
meas tran inrush_charge integ i(VDD) from=30u to=30.02u
let inrush_ma = -inrush_peak*1e3
let inrush_pc = -inrush_charge*1e12
print inrush_ma inrush_pc

* deepest dip of ISRC0 below its running peak after the wake, over its final value
let source_wake = i(VS0)
let dip = 0
let peak = 0
let index = floor(mean(time lt 30u)*length(time) + 0.5)
while index < length(time)
  if source_wake[index] > peak
    let peak = source_wake[index]
  end
  if peak - source_wake[index] > dip
    let dip = peak - source_wake[index]
  end
  let index = index + 1
end
let src_dip_pct = dip/source_wake[length(time)-1]*100
print src_dip_pct

* last time each output is outside 1 % of its own value before the sleep
let after = time ge 30u
let t_last = 0
let returned = 1
let measured = 1
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3

  * clear the reading first, because a failed meas keeps the last output's value
  let before = 1e30
  meas tran before avg i($name) from=8u to=10u
  if before > 1e29
    let measured = 0
  end
  let outside = abs(i($name)/before - 1) gt 0.01
  let t_out = vecmax(time*outside*after)
  if t_out > t_last
    let t_last = t_out
  end
  if outside[length(outside)-1] > 0
    let returned = 0
  end
end

if measured eq 0
  echo "wake: an output's current before the sleep could not be measured"
else
  if returned > 0
    let t_us = (t_last - 30u)*1e6
    print t_us
  else
    echo "wake: an output never returned within 1 %"
  end
end
.endc
.end
