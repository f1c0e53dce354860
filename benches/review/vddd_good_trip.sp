VDDD-good gate trip and release against the shifters' flip

* sweep VDDD up to 1.32 V over 1 ms and back down over 1 ms
VVDD vdd 0 {vdd}
VVDDD vddd 0 pwl(0 0 1m 1.32 2m 0)

* A shifter with IN following VDDD starts with OUT low, and one with IN low
* starts with OUT high, so each flips once on the way up.
RUP vddd inup 1k
XUP inup up upb vddd vdd 0 lvl_shift
XDOWN 0 down downb vddd vdd 0 lvl_shift
CUP up 0 20f
CDOWN down 0 20f
.ic v(up)=0 v(upb)={vdd} v(down)={vdd} v(downb)=0

* the gate, armed
VENL enl 0 {vdd}
XGOOD enl eni vddd vdd 0 vddd_good
CENI eni 0 40f

.tran 0.5u 2m 0 0.5u

.control
set num_threads=1
save vdd vddd up down eni i(VVDD)
run

let half = v(vdd)[0] / 2

echo "measuring the shifters' flips"
meas tran flip_up_v find v(vddd) when v(up)=$&half rise=1
meas tran flip_down_v find v(vddd) when v(down)=$&half fall=1

echo "measuring the gate's release on the way up and trip on the way down"
meas tran release_v find v(vddd) when v(eni)=$&half rise=1
meas tran trip_v find v(vddd) when v(eni)=$&half fall=1
let hysteresis_mv = (release_v - trip_v) * 1e3
let flip_v = flip_up_v
if flip_down_v > flip_v
  let flip_v = flip_down_v
end
let margin_mv = (trip_v - flip_v) * 1e3
let headroom_mv = (1.08 - release_v) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "margin_mv = $&margin_mv"
echo "headroom_mv = $&headroom_mv"

echo "measuring the supply current armed, with VDDD at 1.08 V and at its top"
meas tran when_good when v(vddd)=1.08 rise=1
meas tran i_good avg i(VVDD) from=$&when_good to=1m
let i_good_ua = -i_good * 1e6
echo "i_good_ua = $&i_good_ua"
.endc

.end
