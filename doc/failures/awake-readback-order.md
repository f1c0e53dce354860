# The enable readback fell after the outputs

The first `en_sense` read EN_H on VDDD through an inverter and a NOR with ENB_H, as the plan
suggested. In a VDDD dip to 0.6 V the core's mirror gates are parked by EN_H itself, so in a test
deck of the extracted top at typical the first output left 1 % while EN_H was still falling, and
ENB_H rose 2 ns after that. AWAKE followed ENB_H, and with the sequencer's 1 ns READY would have
stayed high for about 3 ns with an output outside 1 %, which the `ready_guard` row counts.

Fix: AWAKE also falls with the EN shifter's output ENI, seen on VDD by an inverter whose trip sits
near VDD. ENI starts to fall before pwr_ctl's two stages turn the core off. In the `seqloop` bench
READY now falls 25.8 ns (typical) and 2.8 ns (slow) before the first output leaves 1 %, and at
fast the 0.6 V dip leaves the core awake. AWAKE still rises only once EN_H is high. The same test
deck with VDDD edges of 10 and 100 ns left AWAKE 2.7 ns ahead of the outputs at slow, against 4.4
ns with the bench's 1 us edge.
