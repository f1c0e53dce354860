* knee: distance from the rail where each output comes within 1 % of its half-supply value

.param code=16
.csparam supply={vdd}
.include benches/dut.inc

.include benches/awake.inc

.include benches/output_sweep.inc

.control
set num_threads=1
dc VSW 0.05 2.5 0.01
let distance = v(sweep)
let half_index = floor((supply/2 - 0.05)/0.01 + 0.5)

* last point outside 1 %, plus one step
let knee_snk_v = 0
let knee_src_v = 0
foreach name VK0 VK1 VK2 VK3
  let current = abs(i($name))
  let outside = abs(current/current[half_index] - 1) gt 0.01
  let knee = vecmax(outside*distance) + 0.01
  if knee > knee_snk_v
    let knee_snk_v = knee
  end
end
foreach name VS0 VS1 VS2 VS3
  let current = abs(i($name))
  let outside = abs(current/current[half_index] - 1) gt 0.01
  let knee = vecmax(outside*distance) + 0.01
  if knee > knee_src_v
    let knee_src_v = knee
  end
end
print knee_snk_v knee_src_v

* keep the first sink and source for the datasheet's curves
let isnk0_ua = abs(i(VK0))*1e6
let isrc0_ua = abs(i(VS0))*1e6
set wr_singlescale
set wr_vecnames
wrdata knee_curves.txt isnk0_ua isrc0_ua
.endc
.end
