// wattle-bias ready sequencer
`timescale 1ns / 1ps

module wattle_seq #(
    parameter int COUNT = 256
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic READY
);
    localparam int WIDTH = $clog2(COUNT);

    // asleep or in reset: clear everything at once, with or without CLK
    logic awake_n;
    assign awake_n = RST_N & EN;

    // EN into the CLK domain
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge awake_n) begin
        if (!awake_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    // Count only once the synchroniser is through, so the count and its flag never leave
    // their clear on the same edge as the asynchronous release.
    logic [WIDTH-1:0] count;
    logic counted;
    always_ff @(posedge CLK or negedge awake_n) begin
        if (!awake_n) begin
            count <= '0;
            counted <= 1'b0;
        end else if (sync[1] && !counted) begin
            if (count == WIDTH'(COUNT - 1)) counted <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // Gate READY with the clear as well, so that it falls one gate after EN or RST_N and not a
    // flop's reset-to-output later, ahead of the outputs' fall.
    assign READY = counted & awake_n;
endmodule
