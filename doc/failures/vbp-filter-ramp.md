# Filtered gate line left unfitted: it could not follow a supply ramp

With the filter's gate bias copied from VBP (see the start-up note), the short bypass of 2.3 to 2.9 us met the 100 kHz supply row at every corner, but a power-up with EN high over 50 us left an output still outside 1 % 15 us after the ramp at typical, so the `ready_guard` bench failed. The timer starts at EN_H, which rises at about 2 V, and the reference stack then moves its V_SG as VDD climbs on, while the filtered line follows only through the filter resistor. A bypass of 20 to 24 us passed the power-up but failed the return from the brown-out at fast, with READY high for 27.8 us while an output was outside 1 %. With the redrawn casc_bias the 1 MHz figure was also 2.7 to 3.2 %/V, over its row, because VBPC and VBNC now follow VDD less well at 1 MHz (VBPC 25 % off at slow).

The filter is therefore not fitted: VBPF is tied to VBP in `wattle_core`, dist keeps the separate, guarded VBPF line, and the two supply-rejection rows stay in `signoff/pending` with the figures of this tree. A bypass that lasts until the reference stack has its headroom, rather than a fixed time from EN, and decoupling of the cascode gates are the next steps.

Since the fourth round a filter is fitted again (`spice/gate_filter.sp`). Its resistor is ten times smaller against the line's capacitance to VDD, and its bypass is on asleep, through every power-up and until the V-to-I loop has held VR for 9 to 16 us (see `gate-filter-hold.md` and `gate-filter-power-up.md`).
