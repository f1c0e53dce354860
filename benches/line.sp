* line: output current against VDD, outputs 1.2 V from their rails

.param code=16
.include benches/dut.inc

.include benches/awake.inc

VK0 ISNK0 0 1.2
VK1 ISNK1 0 1.2
VK2 ISNK2 0 1.2
VK3 ISNK3 0 1.2
ESRC src_level 0 VDD 0 1
VS0 ISRC0 src_tap 0
VS1 ISRC1 src_tap 0
VS2 ISRC2 src_tap 0
VS3 ISRC3 src_tap 0
VDROP src_level src_tap 1.2

.control
set num_threads=1
dc VDD 2.7 3.6 0.05
let typical_index = floor((3.3 - 2.7)/0.05 + 0.5)
let reg_pct_per_v = 0

* worst slope of the eight outputs over the supply range
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let current = abs(i($name))
  let typical = current[typical_index]
  let slope = abs(current[length(current)-1] - current[0])/typical/0.9*100
  if slope > reg_pct_per_v
    let reg_pct_per_v = slope
  end
end
print reg_pct_per_v
.endc
.end
