* startup: supply ramp from 0 V with the enable high

.param code=16
.param tramp=2u
.csparam tramp={tramp}
.include benches/dut.inc
.include benches/loads.inc

* both supplies ramp together, EN follows VDDD
VDD VDD 0 PWL(0 0 {tramp} {vdd})
VDDD VDDD 0 PWL(0 0 {tramp} {vddd})
VLOAD VLOAD 0 PWL(0 0 {tramp} {vdd})
REN VDDD EN 1k

.control
set num_threads=1
let t_stop = tramp + 20u
let t_from = tramp + 18u
tran 10n $&t_stop 0 20n

* lowest output, averaged over the last 2 us
let iout_min_ua = 1e9
let measured = 1
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3

  * clear the reading first, because a failed meas keeps the last output's value
  let settled = 1e30
  meas tran settled avg i($name) from=$&t_from to=$&t_stop
  if settled > 1e29
    let measured = 0
  end
  if settled*1e6 < iout_min_ua
    let iout_min_ua = settled*1e6
  end
end
if measured eq 0
  echo "startup: an output's settled current could not be measured"
else
  print iout_min_ua
end
.endc
.end
