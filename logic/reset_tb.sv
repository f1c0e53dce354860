// wattle_seq reset test
`timescale 1ns / 1ps

module wattle_seq_reset_tb;
    localparam real HALF_PERIOD = 10.0;
    localparam int CYCLES = 40;
    localparam int READY_EDGE = 258;
    localparam int AFTER_EDGES = 4;

    logic clk, rst_n, en, awake;
    wire ready;
    int seed = 17;
    int samples = 0;
    int unknown_samples = 0;
    int wrong_samples = 0;

    wattle_seq dut (.CLK(clk), .RST_N(rst_n), .EN(en), .AWAKE(awake), .READY(ready));

    // Check READY once its clear has had time to act. An unknown READY is counted as such and
    // never as a wrong value.
    task automatic sample(input string phase, input logic expected);
        #1;
        samples++;
        if ($isunknown(ready)) begin
            unknown_samples++;
            $display("reset: READY is %b in %s at %0t", ready, phase, $realtime);
        end else if (ready !== expected) begin
            wrong_samples++;
            $display("reset: READY is %b, not %b, in %s at %0t", ready, expected, phase, $realtime);
        end
    endtask

    // run CLK and one free input at random for a number of cycles, READY held low
    task automatic toggle(input string phase, input int free);
        repeat (CYCLES) begin
            #(HALF_PERIOD) clk = 1'b1;
            case (free)
                0: en = $random(seed);
                1: rst_n = $random(seed);
                default: awake = $random(seed);
            endcase
            sample(phase, 1'b0);
            #(HALF_PERIOD) clk = 1'b0;
            sample(phase, 1'b0);
        end
    endtask

    // Restart CLK after the release and require READY low up to the stated edge and high from it
    task automatic count(input string phase);
        for (int edge_index = 1; edge_index <= READY_EDGE + AFTER_EDGES; edge_index++) begin
            #(HALF_PERIOD) clk = 1'b1;
            sample(phase, edge_index >= READY_EDGE);
            #(HALF_PERIOD) clk = 1'b0;
            sample(phase, edge_index >= READY_EDGE);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Every flop starts unknown. CLK rests low, so only the asynchronous clear can act.
        clk = 1'b0;
        en = 1'bx;
        awake = 1'bx;
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        sample("RST_N low from unknown flops, CLK stopped", 1'b0);

        // release with CLK stopped, then count
        en = 1'b1;
        awake = 1'b1;
        sample("RST_N low, EN and AWAKE high, CLK stopped", 1'b0);
        rst_n = 1'b1;
        sample("RST_N released, CLK stopped", 1'b0);
        count("count after the reset");

        // AWAKE alone clears the count with CLK stopped
        awake = 1'b0;
        sample("AWAKE low, CLK stopped", 1'b0);
        awake = 1'b1;
        sample("AWAKE back high, CLK stopped", 1'b0);
        count("count after AWAKE");

        // every other input unknown, then floating, under RST_N low
        rst_n = 1'b0;
        clk = 1'bx;
        en = 1'bx;
        awake = 1'bx;
        sample("RST_N low, CLK, EN and AWAKE unknown", 1'b0);
        clk = 1'bz;
        en = 1'bz;
        awake = 1'bz;
        sample("RST_N low, CLK, EN and AWAKE floating", 1'b0);

        // RST_N low, CLK and EN toggling
        clk = 1'b0;
        awake = 1'b1;
        toggle("RST_N low, EN toggling", 0);

        // EN low, RST_N unknown or toggling
        en = 1'b0;
        rst_n = 1'bx;
        sample("EN low, RST_N unknown", 1'b0);
        toggle("EN low, RST_N toggling", 1);

        // AWAKE low, RST_N toggling, then AWAKE unknown under EN low
        en = 1'b1;
        rst_n = 1'b1;
        awake = 1'b0;
        toggle("AWAKE low, RST_N toggling", 1);
        en = 1'b0;
        awake = 1'bx;
        sample("EN low, AWAKE unknown", 1'b0);

        // all three low, CLK unknown
        rst_n = 1'b0;
        awake = 1'b0;
        clk = 1'bx;
        sample("RST_N, EN and AWAKE low, CLK unknown", 1'b0);

        $display("reset: %0d samples, READY unknown in %0d, wrong in %0d", samples, unknown_samples, wrong_samples);
        $display("unknown_outputs = %0d", unknown_samples > 0 ? 1 : 0);
        $display("wrong_outputs = %0d", wrong_samples > 0 ? 1 : 0);
        $finish;
    end
endmodule
