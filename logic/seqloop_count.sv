// wattle_seq with its count flag brought out
`timescale 1ns / 1ps

module seqloop_count (
    input  logic CLK,
    input  logic RUN,
    output logic COUNTED
);
    // The bench builds the clear from EN, RST_N and AWAKE in the routed cells' transistors and
    // gates READY with it there, so the sequencer sees that clear on all three of its inputs.
    wattle_seq sequencer (.CLK(CLK), .RST_N(RUN), .EN(RUN), .AWAKE(RUN), .READY());
    assign COUNTED = sequencer.counted;
endmodule
