# READY outlived the outputs at the sleep edge

In the first sequencer READY came straight from its flop, cleared through the flop's asynchronous
reset. Beside the extracted core, with the sequencer in Icarus through d_cosim, the first output
left 1 % only 0.4 to 1.0 ns after EN fell at the three corners. A reset-to-output path of the
routed flop at the slow Liberty corner is longer than that, so READY could stay high while an
output was already falling.

Fix: READY is now the counted flag gated by the clear (`RST_N & EN`), so it falls one gate after
EN. The routed path from EN or RST_N to READY is 0.94 ns at the slow Liberty corner, and the
sequencer-loop bench delays READY by 1 ns to cover it. READY and the outputs still fall together
at the sleep edge, so READY vouches for the outputs only while EN is high, and the README and the
datasheet say so.
