// wattle_seq reset test
`timescale 1ns / 1ps

module wattle_seq_reset_tb;
    localparam real HALF_PERIOD = 10.0;
    localparam int CYCLES = 40;

    logic clk, rst_n, en;
    wire ready;
    int seed = 17;
    int samples = 0;
    int unknown_samples = 0;

    wattle_seq dut (.CLK(clk), .RST_N(rst_n), .EN(en), .READY(ready));

    // check every output, once its clear has had time to act
    task automatic sample(input string phase);
        #1;
        samples++;
        if ($isunknown(ready)) begin
            unknown_samples++;
            $display("reset: READY is %b in %s at %0t", ready, phase, $realtime);
        end
    endtask

    // run CLK and one free input at random for a number of cycles
    task automatic toggle(input string phase, input bit free_is_en);
        repeat (CYCLES) begin
            #(HALF_PERIOD) clk = 1'b1;
            if (free_is_en) en = $random(seed);
            else rst_n = $random(seed);
            sample(phase);
            #(HALF_PERIOD) clk = 1'b0;
            sample(phase);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // every input unknown, then RST_N low
        clk = 1'bx;
        en = 1'bx;
        rst_n = 1'bx;
        #5 rst_n = 1'b0;
        sample("RST_N low, CLK and EN unknown");
        en = 1'bz;
        clk = 1'bz;
        sample("RST_N low, CLK and EN floating");

        // RST_N low, CLK and EN toggling
        clk = 1'b0;
        toggle("RST_N low, EN toggling", 1'b1);

        // EN low, RST_N unknown or toggling
        en = 1'b0;
        rst_n = 1'bx;
        sample("EN low, RST_N unknown");
        toggle("EN low, RST_N toggling", 1'b0);

        // both low, CLK unknown
        rst_n = 1'b0;
        clk = 1'bx;
        sample("RST_N and EN low, CLK unknown");

        $display("reset: %0d samples, READY unknown in %0d", samples, unknown_samples);
        $display("unknown_outputs = %0d", unknown_samples > 0 ? 1 : 0);
        $finish;
    end
endmodule
