# VR followed the supply through VBA

VR moved 13.2 mV per volt of VDD ripple at 1 MHz (typical), because VBA departed from VDD by 56 mV/V. The two VBA units of xm7 turn that departure into a ripple current on the pass gate, and X must swing to let xm6 sink it. At 1 MHz that swing draws current through Cc and xm6's gates, which only the input pair can supply, so it appears as an error on VR.

Less capacitance on VBA was not enough alone. With VBA's wire estimate at the 2 fF budget and xmn2 as one four-finger device, VBA fell to 14.9 mV/V, but VR was still 4.4 mV/V at typical and 6.2 mV/V at slow_2p7V_m40C. The amplifier itself had to carry the rest, and two ways of doing that failed:

- A faster loop with the old 2u/4u mirror. With the input pair at 16u/4u or 16u/2u and Cc cut to 0.10 to 0.15 pF, the loop crossed 0 dB at 10 to 17 MHz, close to the poles at X and at the mirror, and the phase margin at code 31 fell to 11 to 42 deg at fast_3p6V_105C.
- A 4u/1u mirror with the pair at 8u/4u. VR met 2.0 mV/V at slow, but the amplifier's random offset grew from 4.0 to 11.0 mV sigma (20 fixed-seed mismatch samples at typical), about 0.9 % of every output before the trim.

Fix: the mirror and xm6 are 6u/1.5u, the input pair 16u/2u, Cc 0.18 pF and Rz 46 kOhm. The offset stays at 4.6 mV sigma on the same 20 samples, the phase margin is 78 deg or more and VR moves 1.03, 1.57 and 0.89 mV/V (typical, slow, fast). These figures come from the psrr and loop benches and from edited copies of their decks, with bm_bias and vi_amp as schematics and casc_bias and dist extracted.

State: at slow most of what is left comes from the pass drain. With vi_amp's tail and load fed from an ideal copy of VBA, VR still moves 1.52 mV/V there, because VBP sits only 0.36 V above VR and its ripple reaches VR through the pass device's drain conductance.
