# VBP over its capacitance budget

VBP's equivalent capacitance to VSS at 1 MHz (`psrr.vbp_vss_ff`, budget 8 fF) read 20.7, 23.1 and 19.6 fF (typical, slow, fast, casc_bias and dist extracted) once IREF's 40 fF wire estimate had become the 2 fF budget of a guarded route. Three changes brought it to 8.3, 9.5 and 8.1 fF, still over the budget:

- The pass device went from 20u/2u to 4u/2u. Its drain junction and overlap to G fell from about 9 fF to under 3 fF, and at code 0, slow, it kept 0.165 V above V_DSsat and left vi_amp's output 0.15 V above its own. A 4u/1u device kept more headroom but let more of VBP's ripple into VR at typical and fast, and read no better then.
- vi_amp now holds VR to 1 to 2.3 mV per volt of ripple. The 13.2 mV/V that it let through before moved the pass current by 55 nA/V, which read as 4 to 9 fF on VBP: this was most of the 10 fF that no part of the netlist had been found to hold.
- The filter's bias diode hangs on VBP, and its sink's output conductance read as 1.65 fF; at half the current it read 0.49 fF.

Taken apart at slow with an ammeter in each block's VBP port and the cascode lines pinned in AC, what was left was the pass device 3.2 fF, dist's VBP wiring 2.5 fF (worth 1.4 fF when removed from the extraction), casc_bias's PMOS column 1.5 fF, the IREF route budget and the filter 0.5 fF.

Fix: dist's VBP runs on a track between two VDD tracks, away from the output pads, with a VDD guard beside the park switch's drain (`dist-vbp-wiring.md`); the filter's diode runs at a quarter of the copy; and IREF's route budget is 1 fF, since dist's guarded VBP and VBPF lines extract at 0.06 and 0.33 fF to VSS. The row then read 5.94, 7.10 and 5.68 fF. With that room the pass device went to 4u/1u, which keeps 0.22 V above V_DSsat at code 0, slow, and holds every output within 1 % down to 2.37 V of VDD at slow instead of 2.42 V, for about 0.2 fF more at typical and fast.
