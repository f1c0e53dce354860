* knee: distance from the rail where each output comes within 1 % of its half-supply value

.param code=16
.csparam supply={vdd}
.include benches/dut.inc

.include benches/awake.inc

* one sweep drives every output, each its distance from its own rail
VSW sweep 0 1.65
ESRC src_level 0 VDD sweep 1
VK0 ISNK0 sweep 0
VK1 ISNK1 sweep 0
VK2 ISNK2 sweep 0
VK3 ISNK3 sweep 0
VS0 ISRC0 src_level 0
VS1 ISRC1 src_level 0
VS2 ISRC2 src_level 0
VS3 ISRC3 src_level 0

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
.endc
.end
