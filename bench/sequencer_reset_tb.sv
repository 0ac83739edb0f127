// Sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real REF_PERIOD_NS = 10.0;

    logic       ref_clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [7:0] hold_count = 8'd0;
    logic [3:0] lb_step;
    logic       strobe;
    logic       done;

    sequencer dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .hold_count (hold_count),
        .lb_step    (lb_step),
        .strobe     (strobe),
        .done       (done)
    );

    always #(REF_PERIOD_NS / 2.0)
        if (clock_on)
            ref_clk = ~ref_clk;

    // Count unknown output bits, and mark the instant in the dump for the script
    int unknown_outputs = 0;
    int samples = 0;

    task automatic sample(input string when);
        logic [5:0] outputs;
        int         found;
        outputs = {lb_step, strobe, done};
        found = 0;
        foreach (outputs[k])
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                found++;
        unknown_outputs += found;
        samples++;
        $dumpall;
        $display("sample %0d, %s: lb_step %b strobe %b done %b, %0d unknown", samples, when, lb_step, strobe, done, found);
    endtask

    initial begin
        string dump;
        if (!$value$plusargs("dump=%s", dump))
            dump = "sequencer_reset.vcd";
        $dumpfile(dump);
        $dumpvars(0, dut);

        // Assert reset before any clock edge, so a flop without reset is still unknown
        #1;
        rst_n = 1'b0;
        #1;
        sample("rst_n asserted, no clock edge yet");

        // Clock the held reset with test_en low, then high
        clock_on = 1'b1;
        repeat (3) @(negedge ref_clk);
        sample("rst_n held 3 cycles, test_en low");
        test_en = 1'b1;
        repeat (3) @(negedge ref_clk);
        sample("rst_n held 3 more cycles, test_en high");

        // Release reset, let the run start, then assert reset in step 1
        hold_count = 8'd20;
        rst_n = 1'b1;
        wait (lb_step != 4'b0000);
        repeat (5) @(negedge ref_clk);
        #(REF_PERIOD_NS * 0.2);
        rst_n = 1'b0;
        #(REF_PERIOD_NS * 0.1);
        sample("rst_n asserted in step 1, test_en high");
        repeat (3) @(negedge ref_clk);
        sample("rst_n held 3 cycles, test_en high");

        $display("samples = %0d", samples);
        $display("unknown output bits = %0d", unknown_outputs);
        $dumpflush;
        $finish;
    end

    // Stop a test that hangs
    initial begin
        #100000;
        $fatal(1, "sequencer_reset_tb did not finish");
    end

endmodule
