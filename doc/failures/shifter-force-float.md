# Disarmed shifter gate floated and fought the latch

Once the trim shifters were armed by the EN shifter, the node that drives their force device (FORCE) was left floating while disarmed and VDDD was at 0 V. A trim latch that came up with OUT high could then see FORCE high as well, and the force device fought the load PMOS. VDD ramped with VDDD at 0 V drew 4.4 uA at typical and 9.1 uA at fast_3p6V_105C at the end of the ramp (r4_vdd_ramp).

Fix: an NMOS gated by ARMB holds FORCE low while the gate is disarmed. The same runs then read 0.38 nA and 5.5 nA. The review benches also drive the TRIM pins from VDDD, as the chip's own logic does, so a pin never stands above a VDDD that is off.
