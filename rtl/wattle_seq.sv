// wattle-bias ready sequencer
`timescale 1ns / 1ps

module wattle_seq #(
    parameter int COUNT = 256
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic AWAKE,
    output logic READY
);
    localparam int WIDTH = $clog2(COUNT);

    // Clear everything at once, with or without CLK. AWAKE is the core's own enable read back,
    // so a core put to sleep by a VDDD dip clears the count although EN and RST_N stay high.
    logic run;
    assign run = RST_N & EN & AWAKE;

    // release into the CLK domain
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge run) begin
        if (!run) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    // Count only once the synchroniser is through, so the count and its flag never leave
    // their clear on the same edge as the asynchronous release.
    logic [WIDTH-1:0] count;
    logic counted;
    always_ff @(posedge CLK or negedge run) begin
        if (!run) begin
            count <= '0;
            counted <= 1'b0;
        end else if (sync[1] && !counted) begin
            if (count == WIDTH'(COUNT - 1)) counted <= 1'b1;
            else count <= count + 1'b1;
        end
    end

    // Gate READY with the clear as well, so that it falls one gate after EN, RST_N or AWAKE and
    // not a flop's reset-to-output later, ahead of the outputs' fall.
    assign READY = counted & run;
endmodule
