V-to-I loop gain, bm_bias and vi_amp with a stand-in ladder

* Size one rppd strip as the ladder, (46 + code) units of 3.87 kOhm
* The strip measures 507.8 Ohm/um plus 140 Ohm of ends at w=0.5u, typical, 1.2 V.
.param code=16
.param rladder={(46+code)*3.87e3}
.param lladder={(rladder-140)/507.8*1e-6}

* Hold the macro awake
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vkick kick 0 0

* Filter the reference
vref ref 0 1.2
rref ref inp 20k
cref inp 0 1p

* Bias the amplifier
xbias vba en enb kick vdd 0 bm_bias
xamp inp inn g vba en enb vdd 0 vi_amp

* Stand in for the pass device, the ladder and the PMOS reference
xpass iref g vr 0 sg13_hv_nmos w=20u l=2u ng=2
vsense vr vladder 0
xladder vladder 0 0 rppd w=0.5u l={lladder}
xref iref iref vdd vdd sg13_hv_pmos w=24u l=3u

* Add the core's estimated wire loads
cwire_vba vba 0 40f
cwire_inp inp 0 30f
cwire_inn vr 0 30f
cwire_out g 0 30f
cwire_iref iref 0 40f

* Break the loop at INN and close it for DC through 1 GH
lbreak vr inn 1g
cinject inn inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

echo "vi_loop_dev: operating point"
op
let vr_v = v(vr)
let vg_v = v(g)
let offset_mv = (v(vr)-v(inp))*1e3
let ir_ua = i(vsense)*1e6
let r_kohm = v(vr)/i(vsense)/1e3
print vr_v vg_v offset_mv ir_ua r_kohm

echo "vi_loop_dev: loop gain"
ac dec 40 10 1g
let loop_gain = -v(vr)/v(inn)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
