* mc: output pair mismatch, one sample a run

.param code=16
.include benches/dut.inc

.include benches/awake.inc

.include benches/hold_half.inc

.control
set num_threads=1
op
let sinks = (-i(VK0) - i(VK1) - i(VK2) - i(VK3))/4
let sources = (i(VS0) + i(VS1) + i(VS2) + i(VS3))/4
let snk_pct = (-i(VK0) + i(VK3))/sinks*100
let src_pct = (i(VS0) - i(VS3))/sources*100
print snk_pct src_pct
.endc
.end
