* r4_vddd_step: VDDD from its level to 0 V and back, EN high

.param code=16
.include benches/dut.inc
.include benches/loads.inc

VDD VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}
VDDD VDDD 0 PWL(0 {vddd} 20u {vddd} 21u 0 60u 0 61u {vddd})
REN VDDD EN 1k

.control
set num_threads=1
tran 20n 90u 0 2n

* supply current awake, with VDDD gone, and after its return
meas tran ivdd_awake avg i(VDD) from=15u to=20u
meas tran ivdd_vddd_off avg i(VDD) from=50u to=60u
meas tran ivdd_back avg i(VDD) from=85u to=90u
meas tran isnk_back avg i(VK0) from=85u to=90u
let iawake_ua = -ivdd_awake*1e6
let ioff_na = -ivdd_vddd_off*1e9
let iback_ua = -ivdd_back*1e6
let isnk0_back_ua = isnk_back*1e6
print iawake_ua ioff_na iback_ua isnk0_back_ua
.endc
.end
