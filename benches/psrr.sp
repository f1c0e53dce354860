* psrr: output current change per volt of VDD ripple, outputs held at half supply

.param code=16
.include benches/dut.inc
.include benches/hold_half.inc

VDD VDD 0 dc {vdd} ac 1
VDDD VDDD 0 {vddd}
VENS en_src 0 {vddd}
REN en_src EN 1k

.control
set num_threads=1
op
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let settled_$name = abs(i($name))
end

ac dec 20 10 10meg

* worst output's change per volt, in % of its own current
let worst = 0*real(frequency)
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let change = mag(i($name))/op1.settled_$name*100
  let worst = (change gt worst)*change + (change le worst)*worst
end
let psrr_pct_per_v = real(worst)
meas ac psrr_100k_pct find psrr_pct_per_v at=100k
meas ac psrr_1meg_pct find psrr_pct_per_v at=1meg
meas ac psrr_10k_pct find psrr_pct_per_v at=10k
wrdata psrr_curve.txt psrr_pct_per_v
.endc
.end
