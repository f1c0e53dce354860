# Trim shifters drew current asleep

Each level shifter has a VDDD-good gate whose pull-up conducts while OUT is high and VDDD is good. The trim shifters follow their pins while the macro sleeps, so every trim bit left high drew about 0.17 uA at the fast corner. With the mid code alone the wake bench read 183 nA asleep at fast_3p6V_105C, against a limit of 100 nA.

Fix: the gate is armed by a new input, ARMB, in series with its pull-up. The EN shifter arms itself from its own OUTB and arms the five trim shifters, so no gate conducts while the macro sleeps. The same run then read 8.8 nA.
