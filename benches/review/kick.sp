pwr_ctl kick pulse and idle current

* power the block
VVDD vdd 0 {vdd}

* drive ENI at VDD level: on at 1 us, off at 21 us, on again at 21.3 us, off at 31 us
VENI drive 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0 21.3u 0 21.302u {vdd} 31u {vdd} 31.002u 0)
RENI drive eni 1k

* load the outputs
XDUT eni en_h enb_h kick vdd 0 pwr_ctl
CEN en_h 0 1p
CENB enb_h 0 1p
CKICK kick 0 0.2p

.tran 1n 50u 0 5n

.control
set num_threads=1
save eni en_h enb_h kick vdd i(VVDD)
run

let half = v(vdd)[0] / 2

echo "measuring the kick"
meas tran kick_up when v(kick)=$&half rise=1
meas tran kick_down when v(kick)=$&half fall=1
let kick_us = (kick_down - kick_up) * 1e6
echo "kick_us = $&kick_us"

echo "measuring the kick after a 0.3 us sleep"
meas tran again_up when v(kick)=$&half rise=2
meas tran again_down when v(kick)=$&half fall=2
let kick_again_us = (again_down - again_up) * 1e6
echo "kick_again_us = $&kick_again_us"

echo "checking for a kick as ENI falls"
meas tran kick_at_fall_v max v(kick) from=31u to=50u

echo "measuring the enable delays"
meas tran eni_up when v(eni)=$&half rise=1
meas tran en_h_up when v(en_h)=$&half rise=1
meas tran enb_h_down when v(enb_h)=$&half fall=1
meas tran eni_down when v(eni)=$&half fall=2
meas tran en_h_down when v(en_h)=$&half fall=2
let en_h_rise_ns = (en_h_up - eni_up) * 1e9
let enb_h_fall_ns = (enb_h_down - eni_up) * 1e9
let en_h_fall_ns = (en_h_down - eni_down) * 1e9
echo "en_h_rise_ns = $&en_h_rise_ns"
echo "enb_h_fall_ns = $&enb_h_fall_ns"
echo "en_h_fall_ns = $&en_h_fall_ns"

echo "measuring idle current"
meas tran i_awake avg i(VVDD) from=15u to=20u
meas tran i_sleep avg i(VVDD) from=45u to=50u
let i_awake_na = -i_awake * 1e9
let i_sleep_na = -i_sleep * 1e9
echo "i_awake_na = $&i_awake_na"
echo "i_sleep_na = $&i_sleep_na"
.endc

.end
