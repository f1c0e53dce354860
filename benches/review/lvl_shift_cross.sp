lvl_shift crossing: delays, levels and supply current

* power the shifter
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}

* drive IN from the 1.2 V logic, high from 1 us to 4 us
VIN drive 0 pulse(0 {vddd} 1u 2n 2n 3u 100u)
RIN drive in 1k

* load OUT with the pwr_ctl input and its wire
XDUT in out outb vddd vdd 0 lvl_shift
COUT out 0 20f
COUTB outb 0 10f

* Limit the step to 1 ns. Larger steps have ended in 'timestep too small' at
* the cold corners while the latch settles.
.tran 0.1n 24u 0 1n

.control
set num_threads=1
save in out outb vdd vddd i(VVDD)
run

let out_half = v(vdd)[0] / 2
let in_half = v(vddd)[0] / 2

echo "measuring the delays"
meas tran in_up when v(in)=$&in_half rise=1
meas tran out_up when v(out)=$&out_half rise=1
meas tran in_down when v(in)=$&in_half fall=1
meas tran out_down when v(out)=$&out_half fall=1
meas tran outb_up when v(outb)=$&out_half rise=1
let t_rise_ns = (out_up - in_up) * 1e9
let t_fall_ns = (out_down - in_down) * 1e9
let t_outb_ns = (outb_up - in_down) * 1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_outb_ns = $&t_outb_ns"

echo "measuring the levels"
meas tran out_high_v find v(out) at=3.9u
meas tran out_low_v find v(out) at=24u

echo "measuring the supply current, OUT high and OUT low"
meas tran i_high avg i(VVDD) from=2.5u to=3.9u
meas tran i_low avg i(VVDD) from=19u to=24u
let i_high_na = -i_high * 1e9
let i_low_na = -i_low * 1e9
echo "i_high_na = $&i_high_na"
echo "i_low_na = $&i_low_na"
.endc

.end
