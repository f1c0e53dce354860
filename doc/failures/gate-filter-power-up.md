# Gate-line filter left engaged through a fast power-up

The filter's timing capacitor first sat on VSS. With EN already high, a VDD ramp of 2 us left SETTLED at 0 V: its pull-up from VBA gives about 0.1 uA, and the amplifier started pulling it down as soon as the V-to-I loop held VR. The bypass therefore never closed, VBPF rose with VDD through its gate capacitance while VBP settled 1.1 V below VDD, and the filter resistor, which carries only a few nA once it leaves triode, took far longer than the run to bring VBPF down. `make review-r1` read 4.34 uA (slow) and 4.94 uA (fast) after the 2 us late-VDD ramps, against 4.59 and 5.46 uA settled.

Fix: the timing capacitor is a 1.1 pF cap_cmim from SETTLED to VDD, so SETTLED rises with VDD and the bypass is on through every power-up. A 0.43 pF one opened the bypass 4.3 us after EN at fast, while VBPC was still slewing up behind its gate capacitor, and left ISRC0 1.7 % low; at 1.1 pF the bypass opens 14.0, 17.0 and 10.2 us after EN (typical, slow, fast), and the late-VDD ramps end at full current.
