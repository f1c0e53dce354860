* psrr: output current change per volt of VDD ripple, outputs held at half supply

.param code=16
.include benches/dut.inc
.include benches/hold_half.inc

VDD VDD 0 dc {vdd} ac 1
VDDD VDDD 0 {vddd}
VENS en_src 0 {vddd}
REN en_src EN 1k

* path probes, off at the operating point and in the supply sweep
* A current into each mirror gate line gives its impedance, and a 1 F capacitor pins a gate
* line to its own rail in AC without moving the operating point.
IPROBEP 0 xdut.xcore.vbp dc 0 ac 0
IPROBEN 0 xdut.xcore.vbn dc 0 ac 0
CPINP VDD xdut.xcore.vbp 1e-30
CPINPC VDD xdut.xcore.vbpc 1e-30
CPINNC xdut.xcore.vbnc 0 1e-30
CPINN xdut.xcore.vbn 0 1e-30

* Hold the filter's timer high, which keeps its bypass on as in the first 10 to 17 us of a wake.
IHOLD 0 xdut.xcore.settled dc 0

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

* ripple on each line at 1 MHz, against the rail that it is referred to
let vbpc_ripple = mag(1 - v(xdut.xcore.vbpc))*100
let vbnc_ripple = mag(v(xdut.xcore.vbnc))*100
let vba_ripple = mag(1 - v(xdut.xcore.vba))*1000
let vr_ripple = mag(v(xdut.xcore.vr))*1000
meas ac vbpc_ripple_pct find vbpc_ripple at=1meg
meas ac vbnc_ripple_pct find vbnc_ripple at=1meg
meas ac vba_mv_per_v find vba_ripple at=1meg
meas ac vr_mv_per_v find vr_ripple at=1meg

* impedance of VBP and VBN at 1 MHz, supply quiet
alter vdd acmag=0
alter iprobep acmag=1
ac lin 1 1meg 1meg
let z_vbp = mag(v(xdut.xcore.vbp))
alter iprobep acmag=0
alter iproben acmag=1
ac lin 1 1meg 1meg
let z_vbn = mag(v(xdut.xcore.vbn))
alter iproben acmag=0

* Pin the cascode gate lines, so that each mirror gate line departs from its rail through its
* own capacitance to the other rail alone. The departure over the line's impedance is the
* current of that capacitance, so it reads as capacitance at 1 MHz.
alter vdd acmag=1
alter cpinpc = 1
alter cpinnc = 1
ac lin 1 1meg 1meg
let vbp_vss_ff = mag(1 - v(xdut.xcore.vbp))/(2*pi*1e6*ac2.z_vbp)*1e15
echo "vbp_vss_ff = $&vbp_vss_ff"

* VBN with VBP pinned too, since the PMOS copy carries VBP's error into it
alter cpinp = 1
ac lin 1 1meg 1meg
let vbn_vdd_ff = mag(v(xdut.xcore.vbn))/(2*pi*1e6*ac3.z_vbn)*1e15
echo "vbn_vdd_ff = $&vbn_vdd_ff"

* every gate line pinned: what is left reaches the outputs through their own drains
alter cpinn = 1
ac lin 1 1meg 1meg
let drain_floor_pct = 0
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let change = mag(i($name))/op1.settled_$name*100
  let drain_floor_pct = (change gt drain_floor_pct)*change + (change le drain_floor_pct)*drain_floor_pct
end
echo "drain_floor_pct = $&drain_floor_pct"

* the same supply sweep with the filter bypassed
alter cpinp = 1e-30
alter cpinpc = 1e-30
alter cpinnc = 1e-30
alter cpinn = 1e-30
alter iprobep acmag=0
alter iproben acmag=0
alter ihold dc = 2u
op
set bypassed_op = $curplot
foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
  let bypassed_$name = abs(i($name))
end
foreach frequency 100k 1meg
  ac lin 1 $frequency $frequency
  let bypassed_worst = 0
  foreach name VK0 VK1 VK2 VK3 VS0 VS1 VS2 VS3
    let change = mag(i($name))/{$bypassed_op}.bypassed_$name*100
    let bypassed_worst = (change gt bypassed_worst)*change + (change le bypassed_worst)*bypassed_worst
  end
  let bypassed_worst = real(bypassed_worst)
  echo "bypassed_{$frequency}_pct = $&bypassed_worst"
end
.endc
.end
