# dist redrawn with each series half in common centroid

- With the A halves and B halves of the PMOS mirror in two rows of 7 um fingers, the first build failed LU.a 14 times. The top of the A row sat 20.9 um from the VDD tap below the B row, and the next tap was above the cascodes. A VDD rail on its own tap strip now runs between the two rows, and the A row's dummies tie to it.
- The first VBN column ran 0.5 um beside the right-hand VDD rail join, which put 7.1 fF between VBN and VDD against 3.6 fF before the redraw. The rail joins now run 1.7 um outside the column, which gives 4.8 fF, and the NMOS park switch moved to the right of the cascodes to shorten the VBN track below them.
- Magic's `getnode fast` names the diffusion beside a channel by the device terminal (`@=s1718,1360`), not by its net, so the centroid check could not tell drain from source. The check uses plain `getnode`, which takes about 10 s on dist.
- The first redraw left 2.0 fF between VBPF and VSS in the extraction, which put the worst output's change per volt of VDD at 0.75 %/V at 100 kHz (typical). Magic gives the substrate the part of an edge's fringe that reaches past its 8 um side halo, unless a conductor on the same plane faces the edge within the halo. Neither the NWell nor a Metal1 plate under a line stops it. Both mirror halves now carry their gate line above the row, with a Metal1 and Metal2 band on the tap below, poly and Metal1 guards past the pads tied to the end dummies, a VDD track as the first track above each line, and a VDD ring round the VBPF link. VBPF has 0.014 fF to VSS and the figure is 0.21 %/V.
- The first band on the tap came 0.235 um from the far-side gate pads of the dummies and the reference fingers, which broke M2.e (0.24 um beside a line wider than 0.195 um). The band now stops 0.65 um below the row.
