# Filtered gate line held the core at a fraction of its current after a slow power-up

The filter resistor's gate bias first took its current from VBN. VBN is made by the PMOS copy, whose gate is the filtered line, so the filter only conducted once the mirrors were up. On a 200 us VDD ramp with EN high the bypass timer ran out at about 2 V, before the core had settled, and the filtered line was left where it stood. The outputs stayed at 0.57 uA (slow) and 1.5 uA (fast) after the ramp. A bias from bm_bias instead broke that loop but carried its supply ripple into the filter's gate, and the output change per volt of VDD at 100 kHz rose to 0.56 to 1.9 %/V at slow.

Change: the bias of the filter's gate was copied from VBP by a small PMOS, because VBP is set by the V-to-I path and comes up without the filtered line, and the filter resistor was made 6 um long instead of 12 um so that the line settled sooner. After the 200 us ramp the outputs reached 4.46 uA (slow, against 4.59 uA settled) and 5.39 uA (fast), and the figure at 100 kHz was 0.22, 0.28 and 0.18 %/V (typical, slow, fast, dist extracted, the earlier casc_bias). A power-up over 50 us still failed, which ended the filter (see the ramp note).
