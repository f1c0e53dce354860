* trim_step: one code step while awake, and the time until every output is back within 1 %

.include spice/wattle_core.sp
.include spice/wattle_bias.sp

XDUT VDD 0 VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE wattle_bias
CAWAKE AWAKE 0 20f

* reference, 1.2 V behind 20 kOhm and 1 pF
VREFS vref_src 0 1.2
RREF vref_src VREF 20k
CREF VREF 0 1p

* code 16 until 10 us, then 17, each pin behind 1 kOhm
VTR0 trim_src0 0 PWL(0 0 10u 0 10.002u {vddd})
RTR0 trim_src0 TRIM0 1k
RTR1 0 TRIM1 1k
RTR2 0 TRIM2 1k
RTR3 0 TRIM3 1k
RTR4 VDDD TRIM4 1k

.include benches/loads.inc
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VLOAD VLOAD 0 {vdd}
REN VDDD EN 1k

.control
set num_threads=1
tran 10n 120u 0 20n

* last time any output is outside 1 % of its value at the end
let after = time ge 10u
let t_last = 0
let measured = 1
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3

  * clear the reading first, because a failed meas keeps the last output's value
  let final = 1e30
  meas tran final avg i($name) from=110u to=120u
  if final > 1e29
    let measured = 0
  end
  let outside = abs(i($name)/final - 1) gt 0.01
  let t_out = vecmax(time*outside*after)
  if t_out > t_last
    let t_last = t_out
  end
end
if measured eq 0
  echo "trim_step: an output's final current could not be measured"
else
  let trim_settle_us = (t_last - 10u)*1e6
  print trim_settle_us
end
.endc
.end
