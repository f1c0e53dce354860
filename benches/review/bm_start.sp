bm_bias start-up, wake and sleep current

* Drive the supplies
vdd vdd 0 {vdd}
vop vddop 0 {vdd}
vcopy vddc 0 {vdd}
vramp_fast vddf 0 pwl(0 0 2u {vdd})
vramp_slow vdds 0 pwl(0 0 200u {vdd})

* Wake at 2 us, sleep at 8 us
ven en 0 pwl(0 0 2u 0 2.01u {vdd} 8u {vdd} 8.01u 0)
venb enb 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 8u 0 8.01u {vdd})
xwake vba_wake en enb vdd 0 bm_bias

* Enable one copy from a zero-current guess
xop vba_op vddop 0 vddop 0 bm_bias
.nodeset v(vba_op)={vdd} v(xop.vbn)=0 v(xop.su)=0

* Ramp the supply with the enable tied to it
xfast vba_fast vddf 0 vddf 0 bm_bias
xslow vba_slow vdds 0 vdds 0 bm_bias

* Copy each branch current into a grounded drain
xcopy_wake d_wake vba_wake vddc vddc sg13_hv_pmos w=4u l=2u
xcopy_op d_op vba_op vddop vddop sg13_hv_pmos w=4u l=2u
xcopy_fast d_fast vba_fast vddf vddf sg13_hv_pmos w=4u l=2u
xcopy_slow d_slow vba_slow vdds vdds sg13_hv_pmos w=4u l=2u
vd_wake d_wake 0 0
vd_op d_op 0 0
vd_fast d_fast 0 0
vd_slow d_slow 0 0

.control
set num_threads=1

echo "bm_start: operating point from the zero state"
op
let i_op_ua = i(vd_op)*1e6
let idd_op_ua = (-i(vop) - i(vd_op))*1e6
print i_op_ua idd_op_ua

echo "bm_start: wake, sleep and supply ramps"
tran 2n 210u 0 50n

* Time the wake to 1 % of the current before the sleep
meas tran i_final find i(vd_wake) at=7.9u
let error_wake = abs(i(vd_wake)/i_final - 1)
meas tran t_within when error_wake=0.01 fall=last from=2u to=7.9u
let t_wake_us = (t_within - 2.01u)*1e6
let i_awake_ua = i_final*1e6

* Read the supply asleep and the currents after the ramps
meas tran i_sleep avg i(vdd) from=15u to=20u
let i_sleep_na = -i_sleep*1e9
meas tran i_fast find i(vd_fast) at=20u
meas tran i_slow find i(vd_slow) at=210u
let i_ramp_fast_ua = i_fast*1e6
let i_ramp_slow_ua = i_slow*1e6
print i_awake_ua t_wake_us i_sleep_na i_ramp_fast_ua i_ramp_slow_ua
.endc
.end
