# Level shifter VDDD-good gate

Several first cuts of the gate failed before the present one.

- With only cross-coupled PMOS loads, OUT floated once the gate had pulled it low with VDDD at 0 V, and sat at 1.3 V at the slow corner. An NMOS keeper on OUT, gated by OUTB, holds it low.
- One 0.3/10 um PMOS pull-up drew 3 uA at the fast corner. A diode-topped stack cut that to 0.17 uA but acted so late that a latch powered up wrong let EN_H follow VDD up to 1.4 V. A plain stack of 18 devices replaced it.
- With all 18 stack gates on OUTB, ngspice stopped with "timestep too small" and OUTB carried about 250 fF. Only the bottom device is now switched, so the stack rests at VDD while OUT is low and leaves no charge to drain asleep.
- The lighter OUTB lost the power-up bias that the 18 gates had given, and with 100 fF on OUT the latch came up wrong. A PMOS gate capacitor on OUTB (XBIAS) lifts OUTB with a rising VDD.
- With the sense device at 0.3/2 um the gate released at 0.77 V of VDDD, 50 mV below the latch's own flip, and EN_H gave a double edge when VDDD returned at the slow corner. The sense device is now 1/1 um, which releases at 0.45 to 0.71 V.
