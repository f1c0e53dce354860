# V-to-I amplifier slew-limited the wake

The first amplifier had Cc of 0.49 pF and a wide input pair. It slewed at about 4 V/us and the loop took 0.77 us to wake.

Fix: Cc of 0.22 pF with a larger nulling resistor and an input pair at W/L of 1. The phase margin stays near 80 deg and the slew rate roughly doubles.
