# casc_bias layout: mid nets and inner taps

The redrawn `layout/casc_bias.tcl` failed twice before DRC and LVS passed.

- Each series pair is drawn as A B B A, two fingers a half. The first build joined each A finger
  to its neighbouring B finger with a Metal2 bar, as the previous script did for adjacent
  halves. That left each pair's middle node in two pieces, one on each side of the row, and LVS
  found eight nets too many. The middle nodes now have straps of their own in the channel below
  the row.
- Inner VSS and VDD straps are drawn on tap strips, so that every device stays near a tie. A tap
  strip that was the last strap of its channel sat 0.35 um below the next row, which broke TGO.b,
  pSD.b, pSD.c, pSD.e, pSD.j1 and Cnt.g1. The tapped supply strap is now placed between the
  channel's gate straps and its terminal straps.
