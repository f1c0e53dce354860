* late_vdd: VDD ramped from 0 V after VDDD and EN are up

.param code=16
.param tramp=2u
.csparam tramp={tramp}
.include benches/dut.inc
.include benches/loads.inc

* VDDD and EN are up from the start, VDD and the sink loads ramp from 1 us
VDDD VDDD 0 {vddd}
VENS en_src 0 {vddd}
REN en_src EN 1k
VDD VDD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
VLOAD VLOAD 0 PWL(0 0 1u 0 {1u+tramp} {vdd})

.control
set num_threads=1
let t_stop = tramp + 21u
let t_from = tramp + 19u
tran 10n $&t_stop 0 20n

* lowest output, averaged over the last 2 us
let iout_min_ua = 1e9
let measured = 1
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3

  * clear the reading first, because a failed meas keeps the last output's value
  let level = 1e30
  meas tran level avg i($name) from=$&t_from to=$&t_stop
  if level > 1e29
    let measured = 0
  end
  if level*1e6 < iout_min_ua
    let iout_min_ua = level*1e6
  end
end
if measured eq 0
  echo "late_vdd: an output's settled current could not be measured"
else
  print iout_min_ua
end
.endc
.end
