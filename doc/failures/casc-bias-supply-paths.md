# casc_bias redrawn for the supply paths

The redraw keeps every net that follows VDD away from every net that follows VSS, moves the
PMOS margin string into the VDD well and adds the gate capacitors XMCP and XMCN. Figures are
from the psrr bench with the core extracted, read from the extracted casc_bias netlist.

- Two VDD guards of one channel were first listed under the same name, and the second
  overwrote the first. VBN and VBPC then faced each other across an empty slot (0.71 fF), and
  so did psn and nsp (0.78 fF). The second guard of a channel now takes a suffix (VDD/2).
- The top strap of a channel lies 0.5 um under the gate ends of the row above. With nsp and
  VBPC there, each 8 um gate end of the nsense and nfeed rows added 0.39 fF between VBN and nsp
  and between psn and VBPC, about 1.6 fF each. The top strap of those channels is now VSS.
- The tapped VSS strap of channel 2, once it was the top strap, sat 0.5 um under the nsense row
  and broke TGO.b and pSD.j1, as in `casc-bias-layout-redraw.md`. Channel 2's VSS strap carries
  no tap now. The taps of channels 0 and 4 and the left side keep every N+ area within
  11.5 um of a tie (LU.b, 20 um).
- Magic puts the area and fringe capacitance of a wire over the substrate on VSS, so the nsp
  and VBPC straps in the NMOS channels had 3.6 fF each to VSS. NWell strips under them took
  that to 1.4 and 1.8 fF, but the first strips also covered the VDD guards and came within
  about 1 um of the nsense gate ends, which put 1.07 fF between VBN and VDD. The strips now
  cover nsp and VBPC alone, 0.62 um wide, and VBN's share is 0.48 fF.
- The first gate capacitors, 2 x 5u/10u on VBPC and 5u/10u on VBNC (about 0.43 and 0.21 pF),
  left VBPC at 3.21 % and VBNC at 2.82 % of the ripple at slow_2p7V_m40C against 3 %. They are
  now 14u/10u in two fingers and 6u/10u (about 0.6 and 0.26 pF), which give 2.64 % and 2.61 %.
