* zero_state: enabled core released from VBPC at VDD and VBN at 0

.param code=16
.include benches/dut.inc

.include benches/awake.inc

.include benches/hold_half.inc

* The nets are held only while the operating point is solved, so the rest of the core
* starts from the state that they force and every net is free from the first time step.
* Hold VBNC at VDD, where the sleep parks it, because with VBN at 0 its column carries no
* current and XMCN leaves it with no DC level. Left free, the held operating point failed at
* fast_3p6V_105C, and the transient operating point that followed dropped the hold.
.ic v(xdut.xcore.vbpc)={vdd} v(xdut.xcore.vbn)=0 v(xdut.xcore.vbnc)={vdd}

.control
set num_threads=1
save i(VK0) i(VK1) i(VK2) i(VK3) i(VS0) i(VS1) i(VS2) i(VS3)
tran 100n 2m 0 1u

* lowest output at the release and over the last 10 us
let start_ua = 1e9
let iout_min_ua = 1e9
let measured = 1
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let current = abs(i($name))*1e6
  if current[0] < start_ua
    let start_ua = current[0]
  end

  * clear the reading first, because a failed meas keeps the last output's value
  let level = 1e30
  meas tran level avg current from=1.99m to=2m
  if level > 1e29
    let measured = 0
  end
  if level < iout_min_ua
    let iout_min_ua = level
  end
end

* last time any output is outside 1 % of its settled value
let t_last = 0
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let current = abs(i($name))*1e6
  let level = 1e30
  meas tran level avg current from=1.99m to=2m
  let outside = abs(current/level - 1) gt 0.01
  let t_out = vecmax(time*outside)
  if t_out > t_last
    let t_last = t_out
  end
end

* refuse a start that is not the zero state
if start_ua > 0.05
  echo "zero_state: the core did not start at zero current"
  let measured = 0
end

if measured eq 0
  echo "zero_state: an output's settled current could not be measured"
else
  let t_settle_us = t_last*1e6
  print start_ua iout_min_ua t_settle_us
end
.endc
.end
