`timescale 1ns/1ps

module seq_reset;

    logic clk = 1'b0, rst_n, en, bw;
    logic run, short, pre, div_en, bias_en, ready, wide;
    int unknown_outputs = 0;

    sequencer dut (.*);

    always #3.125 clk = ~clk;

    // Count per output and per sampled cycle
    task automatic sample();
        logic [6:0] seen;
        seen = {run, short, pre, div_en, bias_en, ready, wide};
        for (int index = 0; index < 7; index++)
            if ($isunknown(seen[index]))
                unknown_outputs++;
    endtask

    initial begin
        // rst_n asserted from unknown, with en low and then high, and bw unknown
        #0.5 rst_n = 1'b0;
        #0.1 sample();
        en = 1'b0;
        repeat (4) @(negedge clk) sample();
        en = 1'b1;
        repeat (4) @(negedge clk) sample();

        // release with bw high, a whole wake, and en low alone
        #1 bw = 1'b1;
        rst_n = 1'b1;
        repeat (420) @(negedge clk) sample();
        #1 en = 1'b0;
        #0.1 sample();
        repeat (4) @(negedge clk) sample();

        // rst_n low again in the ready state
        #1 en = 1'b1;
        repeat (420) @(negedge clk) sample();
        #1 rst_n = 1'b0;
        #0.1 sample();
        repeat (4) @(negedge clk) sample();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
