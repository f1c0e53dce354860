VDDD drop and return with EN high

* drop VDDD from 5 us to 6 us and restore it from 36 us to 37 us
VVDD vdd 0 {vdd}
VVDDD vddd 0 pwl(0 {vddd} 5u {vddd} 6u 0 36u 0 37u {vddd})

* hold EN high from a driver on VDDD, so it falls with VDDD
REN vddd en 1k

* chain the EN shifter through the VDDD-good gate into the power control, with their loads
XSHIFT en enl enlb vddd vdd 0 lvl_shift
XGOOD enl eni vddd vdd 0 vddd_good
XCTL eni en_h enb_h kick vdd 0 pwr_ctl
CENL enl 0 20f
CENI eni 0 20f
CEN en_h 0 1p
CENB enb_h 0 1p
CKICK kick 0 0.2p

.tran 2n 50u 0 5n

.control
set num_threads=1
save en_h enl eni kick vdd vddd i(VVDD)
run

let half = v(vdd)[0] / 2

echo "measuring EN_H before, during and after the drop"
meas tran en_h_start_v find v(en_h) at=4.9u
meas tran en_h_low_v find v(en_h) at=35u
meas tran en_h_back_v find v(en_h) at=50u

echo "measuring the response times from the start of each VDDD edge"
meas tran en_h_off when v(en_h)=$&half fall=1
meas tran en_h_on when v(en_h)=$&half rise=1
let t_off_us = en_h_off * 1e6 - 5
let t_on_us = en_h_on * 1e6 - 36
echo "t_off_us = $&t_off_us"
echo "t_on_us = $&t_on_us"

echo "measuring VDDD at each EN_H edge"
meas tran off_vddd_v find v(vddd) at=$&en_h_off
meas tran on_vddd_v find v(vddd) at=$&en_h_on
meas tran enl_low_v find v(enl) at=35u
meas tran kick_back_v max v(kick) from=37u to=40u

echo "measuring the supply current with VDDD at 0 V"
meas tran i_vddd0 avg i(VVDD) from=30u to=35u
let i_vddd0_na = -i_vddd0 * 1e9
echo "i_vddd0_na = $&i_vddd0_na"
.endc

.end
