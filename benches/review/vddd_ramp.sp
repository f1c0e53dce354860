VDD ramp with VDDD at 0 V

* ramp VDD from 0 V in 10 us and hold VDDD at 0 V
VVDD vdd 0 pwl(0 0 1u 0 11u {vdd})
VVDDD vddd 0 0

* tie EN to its driver's dead supply
REN vddd en 1k

* chain the EN shifter through the VDDD-good gate into the power control, with their loads
XSHIFT en enl enlb vddd vdd 0 lvl_shift
XGOOD enl eni vddd vdd 0 vddd_good
XCTL eni en_h enb_h kick vdd 0 pwr_ctl
CENI eni 0 20f
CEN en_h 0 1p
CENB enb_h 0 1p
CKICK kick 0 0.2p

* Lift the EN shifter's OUT with 1 pF and hold its OUTB down with 10 pF, so
* that the latch comes up with EN set and arms the VDDD-good gate, which must
* then hold the enable off alone.
CSTRESS enl vdd 1p
CSTRESSB enlb 0 10p

.tran 2n 30u 0 10n

.control
set num_threads=1
save en_h enl eni kick vdd i(VVDD)
run

echo "measuring the shifter that came up set"
meas tran enl_max_v max v(enl)
meas tran enl_end_v find v(enl) at=30u

echo "measuring the outputs during the ramp"
meas tran en_h_max_v max v(en_h)
meas tran eni_max_v max v(eni)
meas tran kick_max_v max v(kick)

echo "measuring the final supply current"
meas tran i_end avg i(VVDD) from=25u to=30u
let i_end_na = -i_end * 1e9
echo "i_end_na = $&i_end_na"
.endc

.end
