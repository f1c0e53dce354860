* r4_vdd_ramp: VDD ramped with VDDD held at 0 V

.param code=16
.include benches/dut.inc
.include benches/loads.inc

VDD VDD 0 PWL(0 0 10u {vdd})
VLOAD VLOAD 0 PWL(0 0 10u {vdd})
VDDD VDDD 0 0
REN VDDD EN 1k

.control
set num_threads=1
tran 20n 40u 0 50n
meas tran en_h_max_v max v(xdut.en_h) from=0 to=40u
meas tran ivdd_end avg i(VDD) from=35u to=40u
let i_end_na = -ivdd_end*1e9
print en_h_max_v i_end_na
.endc
.end
