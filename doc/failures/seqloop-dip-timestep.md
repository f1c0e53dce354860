# Time step collapse on the VDDD ramp

The VDDD dip in the `seqloop` bench first ramped VDDD with one straight PWL segment each way. It
ran at all three corners until XNA in `en_sense` was lengthened from 2 to 4 um. The slow-corner
run then stopped with 'timestep too small' at 340.787 us, where VDDD is 0.70 V and the shifters'
VDDD-good gates begin to pull FORCE up, far from any switching point of `en_sense` or the
sequencer's bridges. Hysteresis on those bridges and the sparse solver in place of KLU stopped at
the same time point. A maximum step of 50 ns over the whole run, or a 2 us ramp, got past it.

Fix: the VDDD source has a point every 50 ns on both ramps, which bounds the step there and
nowhere else. The deck then ran to its end at all three corners.
