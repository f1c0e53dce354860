# VBP over its capacitance budget

VBP's equivalent capacitance to VSS at 1 MHz (`psrr.vbp_vss_ff`, budget 8 fF) read 20.7, 23.1 and 19.6 fF (typical, slow, fast, core extracted) once IREF's 40 fF wire estimate had become the 2 fF budget of a guarded route. Three changes brought it to 8.3, 9.5 and 8.1 fF:

- The pass device went from 20u/2u to 4u/2u. Its drain junction and overlap to G fell from about 9 fF to under 3 fF, and at code 0, slow, it keeps 0.165 V above V_DSsat and leaves vi_amp's output 0.15 V above its own.
- vi_amp now holds VR to 1 to 2.3 mV per volt of ripple. The 13.2 mV/V that it let through before moved the pass current by 55 nA/V, which read as 4 to 9 fF on VBP: this was most of the 10 fF that no part of the netlist had been found to hold.
- The filter's bias diode hangs on VBP, and its sink's output conductance read as 1.65 fF; at half the current it reads 0.49 fF.

What is left at slow, taken apart with an ammeter in each block's VBP port and the cascode lines pinned in AC: the pass device 3.2 fF, dist's VBP wiring 2.5 fF, casc_bias's PMOS column 1.5 fF, the IREF route budget 1.2 to 1.8 fF and the filter 0.5 fF. The row stays listed in `signoff/pending`. Since the source and copy gates sit on the filtered line, VBP's own departure reaches the outputs only through VBPC's column and below the filter's pole.
