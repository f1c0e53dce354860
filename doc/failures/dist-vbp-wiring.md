# dist's VBP wiring against the VBP budget

VBP's wiring in dist was redrawn to take its share off the 8 fF budget of `psrr.vbp_vss_ff`. Three couplings to the wrong rail were found in the extraction of `signoff run signoff/dist.toml` and removed:

| Coupling | Cause | Fix | Before (fF) | After (fF) |
|---|---|---|---|---|
| VBP to ISRC0 to ISRC3 | the source pads rose through VBP's top track and between XMP2R's drain links | each source pad rises above its own right-hand drain, and XMP2R's drains come down to a VBP track between two VDD tracks under the cascode gate line | 1.08 | 0.04 |
| VBP to VSS | XMOFFP's drain and its link up to VBP had no conductor on their left within Magic's halo, so their fringe went to the substrate | a VDD column left of the link, with a Metal2 piece beside the drain | 0.35 | 0.06 |

The row then reads 8.16, 7.01 and 6.75 fF (slow, typical, fast, core extracted, runs `/tmp/dist/s4_psrr_*`), against 9.49, 8.34 and 8.08 fF before (`/tmp/dist/base_psrr_*`). It is still missed at slow.

dist alone cannot close it. With every capacitance from VBP to ISRC0 to ISRC3, VSS, VBN and EN_H deleted from dist's extracted netlist, the slow deck reads 8.06 fF on the new drawing (`/tmp/dist/whatif2`) and on the old one (`/tmp/dist/whatif`). On the old drawing those couplings were therefore worth 1.43 fF at slow and not the 2.5 fF that the ammeter gave dist, and only 0.1 fF of them is left. The pass device, casc_bias's PMOS column, the IREF route and the filter must give up at least 0.2 fF more at slow, and more for a margin.
