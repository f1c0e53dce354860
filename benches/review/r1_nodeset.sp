* r1_nodeset: operating point seeded with the cascode gate dead and VBN at 0

.param code=16
.include benches/dut.inc

.include benches/awake.inc

.include benches/hold_half.inc

.nodeset v(xdut.xcore.vbpc)={vdd} v(xdut.xcore.vbn)=0

.control
set num_threads=1
op
let lowest = -i(VK0)
foreach name VK1 VK2 VK3
  if -i($name) < lowest
    let lowest = -i($name)
  end
end
foreach name VS0 VS1 VS2 VS3
  if i($name) < lowest
    let lowest = i($name)
  end
end
let iout_min_ua = lowest*1e6
print iout_min_ua
.endc
.end
