* outsweep: output current against output voltage, 0.8 to 2.5 V from the rail

.param code=16
.csparam supply={vdd}
.include benches/dut.inc

.include benches/awake.inc

.include benches/output_sweep.inc

.control
set num_threads=1

* grid of 50 mV, so half supply is a point of it
dc VSW 0.8 2.5 0.05
let half_index = (supply/2 - 0.8)/0.05 + 0.5
let half_index = floor(half_index)
let reg_pct = 0
let comp_pct = 0

* worst span and knee of the eight outputs
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let current = abs(i($name))
  let at_half = current[half_index]
  let span = (vecmax(current) - vecmin(current))/at_half*100
  let knee = abs(current[0]/at_half - 1)*100
  if span > reg_pct
    let reg_pct = span
  end
  if knee > comp_pct
    let comp_pct = knee
  end
end
print reg_pct comp_pct
.endc
.end
