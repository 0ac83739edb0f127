// Sequencer and receiver model testbench

`timescale 1ns/1ps

module sequencer_tb;

    // Clocks, limits and tolerances
    localparam real REF_PERIOD_NS     = 10.0;
    localparam real MODEL_PERIOD_NS   = 1.0;
    localparam real LO_FREQ_HZ        = 3.0e9;
    localparam real SETTLE_NS         = 70.0;
    localparam int  LEAST_HOLD_COUNT  = 9;
    localparam real TOLERANCE_DB      = 0.1;
    localparam real REFERENCE_HOLD_NS = 2000.0;
    localparam real IDLE_NS           = 1000.0;
    localparam real TIME_LIMIT_NS     = 200000.0;
    localparam int  MAX_PRINTED       = 50;

    logic       ref_clk = 1'b0;
    logic       model_clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [7:0] hold_count = 8'd2;
    logic [3:0] lb_step;
    logic       strobe;
    logic       done;

    // Steps into the model: the sequencer's, or the bench's own in the reference pass
    logic       direct = 1'b0;
    logic [3:0] direct_step = 4'b0000;
    logic [3:0] model_step;
    assign model_step = direct ? direct_step : lb_step;

    real rf_off = 0.0;
    real i_out, q_out, refl_re, refl_im;
    real quiet_i, quiet_q, quiet_refl_re, quiet_refl_im;

    sequencer dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .hold_count (hold_count),
        .lb_step    (lb_step),
        .strobe     (strobe),
        .done       (done)
    );

    rx_model receiver (
        .clk        (model_clk),
        .lo_freq_hz (LO_FREQ_HZ),
        .rf_re      (rf_off),
        .rf_im      (rf_off),
        .lb_step    (model_step),
        .i_out      (i_out),
        .q_out      (q_out),
        .refl_re    (refl_re),
        .refl_im    (refl_im)
    );

    // The model's noise is seeded, so a twin with the same seed and no step sees the same
    // noise. Its output is subtracted, which lets one strobe sample resolve 0.1 dB at step 4.
    rx_model quiet (
        .clk        (model_clk),
        .lo_freq_hz (LO_FREQ_HZ),
        .rf_re      (rf_off),
        .rf_im      (rf_off),
        .lb_step    (4'b0000),
        .i_out      (quiet_i),
        .q_out      (quiet_q),
        .refl_re    (quiet_refl_re),
        .refl_im    (quiet_refl_im)
    );

    // Generate the clocks, the model's between reference edges to avoid races
    always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

    initial begin
        #(MODEL_PERIOD_NS / 4.0);
        forever #(MODEL_PERIOD_NS / 2.0) model_clk = ~model_clk;
    end

    int unsigned edges = 0;
    always @(posedge ref_clk) edges++;

    // Count and print failures
    int    failures = 0;
    string test_case = "reset";

    function automatic void fail(input string message);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("FAIL %0.1f ns, %s: %s", $realtime, test_case, message);
        else if (failures == MAX_PRINTED + 1)
            $display("FAIL further failures are counted but not printed");
    endfunction

    // Stop a bench that hangs
    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL time limit of %0.0f ns reached in %s", TIME_LIMIT_NS, test_case);
        $fatal(1, "sequencer_tb did not finish");
    end

    // Loopback response, with the offset and noise of the quiet twin removed
    real offset_i = 0.0, offset_q = 0.0;

    function automatic real response_i();
        return i_out - quiet_i - offset_i;
    endfunction

    function automatic real response_q();
        return q_out - quiet_q - offset_q;
    endfunction

    function automatic void take_offset();
        offset_i = i_out - quiet_i;
        offset_q = q_out - quiet_q;
    endfunction

    // Error of a sample against its settled level, as a vector, in dB
    function automatic real error_db(input real i, input real q, input real settled_i, input real settled_q);
        real miss, size;
        miss = $sqrt((i - settled_i) ** 2 + (q - settled_q) ** 2);
        size = $sqrt(settled_i ** 2 + settled_q ** 2);
        return 20.0 * $log10(1.0 + miss / size);
    endfunction

    function automatic int step_index(input logic [3:0] steps);
        for (int k = 0; k < 4; k++)
            if (steps == 4'b0001 << k)
                return k;
        return -1;
    endfunction

    function automatic bit idle();
        return lb_step === 4'b0000 && strobe === 1'b0 && done === 1'b0;
    endfunction

    // Check the outputs' invariants in every cycle once reset is released
    logic checking = 1'b0;

    always @(negedge ref_clk)
        if (checking) begin
            if ((^{lb_step, strobe, done}) === 1'bx)
                fail($sformatf("unknown output: lb_step %b strobe %b done %b", lb_step, strobe, done));
            else begin
                if ((lb_step & (lb_step - 4'd1)) != 4'd0)
                    fail($sformatf("lb_step %b is not one-hot", lb_step));
                if (strobe && lb_step == 4'd0)
                    fail("strobe without a step");
                if (done && (lb_step != 4'd0 || strobe))
                    fail($sformatf("done with lb_step %b strobe %b", lb_step, strobe));
            end
        end

    // Sample the response at each strobe
    real strobe_i [4];
    real strobe_q [4];
    int  strobes = 0;

    always @(posedge strobe) begin
        int k;
        k = step_index(lb_step);
        strobes++;
        if (k < 0)
            fail($sformatf("strobe with lb_step %b", lb_step));
        else begin
            strobe_i[k] = response_i();
            strobe_q[k] = response_q();
        end
    end

    // Settled levels, read from the model
    real settled_i [4];
    real settled_q [4];

    task automatic measure_reference();
        real early_i, early_q;
        test_case = "reference pass";
        $display("%s: each step held %0.0f ns on the model", test_case, REFERENCE_HOLD_NS);
        direct = 1'b1;
        direct_step = 4'b0000;
        #(REFERENCE_HOLD_NS);
        take_offset();
        for (int k = 0; k < 4; k++) begin
            direct_step = 4'b0001 << k;
            #(REFERENCE_HOLD_NS / 2.0);
            early_i = response_i();
            early_q = response_q();
            #(REFERENCE_HOLD_NS / 2.0);
            settled_i[k] = response_i();
            settled_q[k] = response_q();
            $display("%s: step %0d settles at I %.4e V, Q %.4e V", test_case, k + 1, settled_i[k], settled_q[k]);
            if ($sqrt(settled_i[k] ** 2 + settled_q[k] ** 2) < 1e-9)
                fail($sformatf("step %0d gives no level", k + 1));
            else if (error_db(early_i, early_q, settled_i[k], settled_q[k]) > TOLERANCE_DB / 10.0)
                fail($sformatf("step %0d still moves after %0.0f ns", k + 1, REFERENCE_HOLD_NS / 2.0));
        end
        direct_step = 4'b0000;
        #(REFERENCE_HOLD_NS);
        direct = 1'b0;
    endtask

    // Wait for idle after test_en or rst_n falls, at most three reference edges
    task automatic check_stop();
        int unsigned start;
        logic        was_done;
        start = edges;
        was_done = done;
        while (!idle()) begin
            if (done === 1'b1 && was_done !== 1'b1)
                fail("done rises after the stop");
            if (edges - start >= 3) begin
                fail($sformatf("not idle %0d edges after the stop", edges - start));
                return;
            end
            @(negedge ref_clk);
        end
        repeat (10) begin
            @(negedge ref_clk);
            if (!idle()) begin
                fail($sformatf("leaves idle after the stop: lb_step %b strobe %b done %b", lb_step, strobe, done));
                return;
            end
        end
    endtask

    // Follow one run, from test_en or reset release to done, and judge its strobed levels
    task automatic check_run(input int cycles, input int latency_limit, input bit judge);
        int latency;
        real error;
        strobes = 0;
        for (latency = 0; lb_step === 4'b0000; latency++) begin
            if (strobe !== 1'b0 || done !== 1'b0) begin
                fail($sformatf("strobe %b done %b before step 1", strobe, done));
                return;
            end
            if (latency == latency_limit) begin
                fail($sformatf("no step %0d edges after the start", latency));
                return;
            end
            @(negedge ref_clk);
        end

        for (int k = 0; k < 4; k++)
            for (int cycle = 1; cycle <= cycles; cycle++) begin
                if (lb_step !== 4'b0001 << k || strobe !== (cycle == cycles) || done !== 1'b0) begin
                    fail($sformatf("step %0d cycle %0d of %0d: lb_step %b strobe %b done %b",
                                   k + 1, cycle, cycles, lb_step, strobe, done));
                    return;
                end
                @(negedge ref_clk);
            end

        repeat (3) begin
            if (lb_step !== 4'b0000 || strobe !== 1'b0 || done !== 1'b1) begin
                fail($sformatf("after step 4: lb_step %b strobe %b done %b", lb_step, strobe, done));
                return;
            end
            @(negedge ref_clk);
        end

        if (strobes != 4) begin
            fail($sformatf("%0d strobes in the run", strobes));
            return;
        end
        for (int k = 0; k < 4; k++) begin
            error = error_db(strobe_i[k], strobe_q[k], settled_i[k], settled_q[k]);
            if (!judge)
                $display("%s: step %0d strobed %.3f dB from its settled level, not judged", test_case, k + 1, error);
            else if (error > TOLERANCE_DB)
                fail($sformatf("step %0d strobed %.3f dB from its settled level", k + 1, error));
            else
                $display("%s: step %0d strobed %.3f dB from its settled level", test_case, k + 1, error);
        end
    endtask

    // Run the whole sequence at one hold count. Levels are judged only where the strobe comes
    // at least SETTLE_NS after the step change, the TIAs' settling at the slowest corner.
    task automatic run_case(input logic [7:0] count);
        int    cycles;
        bit    judge;
        string levels;
        cycles = (count == 8'd0) ? 256 : (count == 8'd1) ? 2 : int'(count);
        judge = (cycles - 1) * REF_PERIOD_NS >= SETTLE_NS;
        levels = judge ? "judged" : "not judged";
        test_case = $sformatf("hold_count %0d", count);
        $display("%s: %0d cycles a step, levels %s", test_case, cycles, levels);
        hold_count = count;
        #(IDLE_NS);
        @(negedge ref_clk);
        take_offset();
        test_en = 1'b1;
        check_run(cycles, 3, judge);
        @(negedge ref_clk);
        test_en = 1'b0;
        check_stop();
    endtask

    // A test_en pulse that no reference edge sees must leave the sequencer idle
    task automatic glitch_between_edges();
        test_case = "test_en glitch between edges";
        $display("%s", test_case);
        hold_count = 8'd2;
        #(IDLE_NS);
        @(posedge ref_clk);
        #(REF_PERIOD_NS * 0.3);
        test_en = 1'b1;
        #(REF_PERIOD_NS * 0.4);
        test_en = 1'b0;
        repeat (10) begin
            @(negedge ref_clk);
            if (!idle()) begin
                fail($sformatf("lb_step %b strobe %b done %b", lb_step, strobe, done));
                return;
            end
        end
    endtask

    // A pulse across one edge may pass the synchroniser for one cycle, but must start no run
    task automatic glitch_across_edge();
        bit stepped;
        test_case = "test_en glitch across an edge";
        $display("%s", test_case);
        hold_count = 8'd2;
        #(IDLE_NS);
        @(posedge ref_clk);
        #(REF_PERIOD_NS * 0.8);
        test_en = 1'b1;
        #(REF_PERIOD_NS * 0.4);
        test_en = 1'b0;
        stepped = 1'b0;
        repeat (10) begin
            @(negedge ref_clk);
            stepped |= lb_step != 4'b0000;
            if (strobe !== 1'b0 || done !== 1'b0) begin
                fail($sformatf("strobe %b done %b", strobe, done));
                return;
            end
        end
        if (!idle())
            fail($sformatf("not idle: lb_step %b", lb_step));
        $display("%s: %s", test_case, stepped ? "step 1 for one cycle, no strobe" : "no step");
    endtask

    // Start a run of 10-cycle holds and stop a little past a clock edge inside one step
    task automatic run_into_step(input logic [3:0] step, input int cycles);
        $display("%s", test_case);
        hold_count = 8'd10;
        #(IDLE_NS);
        @(negedge ref_clk);
        test_en = 1'b1;
        wait (lb_step == step);
        repeat (cycles) @(negedge ref_clk);
        #(REF_PERIOD_NS * 0.2);
    endtask

    // Drop test_en in the middle of step 2
    task automatic stop_mid_step();
        test_case = "test_en falls in step 2";
        run_into_step(4'b0010, 4);
        test_en = 1'b0;
        check_stop();
    endtask

    // Assert rst_n in the middle of step 3, then release it with test_en still high
    task automatic reset_mid_step();
        test_case = "reset in step 3";
        run_into_step(4'b0100, 5);
        rst_n = 1'b0;
        #(REF_PERIOD_NS * 0.1);
        if (!idle())
            fail($sformatf("outputs not idle at once: lb_step %b strobe %b done %b", lb_step, strobe, done));
        check_stop();

        test_case = "run after reset in step 3";
        #(IDLE_NS);
        @(negedge ref_clk);
        take_offset();
        rst_n = 1'b1;
        check_run(10, 5, 1'b1);
        @(negedge ref_clk);
        test_en = 1'b0;
        check_stop();
    endtask

    // Sequence of cases
    initial begin
        $display("sequencer_tb: ref_clk %0.1f ns, model clock %0.1f ns, LO %0.2f GHz, RF off",
                 REF_PERIOD_NS, MODEL_PERIOD_NS, LO_FREQ_HZ / 1e9);
        #1;
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        checking = 1'b1;

        measure_reference();

        // Hold the least count alone where the model carries the slowest corner's settling
        if ($test$plusargs("least_hold")) begin
            run_case(8'(LEAST_HOLD_COUNT));
            #(IDLE_NS);
            $display("failures = %0d", failures);
            $finish;
        end

        // Strobes at 100 MHz come 10 ns (counts 1 and 2) or 20 ns (count 3) after the step
        // change, before the receiver settles, so those runs judge the protocol alone.
        // LEAST_HOLD_COUNT is the datasheet's least count at 100 MHz, whose strobe comes
        // SETTLE_NS after the change.
        run_case(8'd0);
        run_case(8'd1);
        run_case(8'd2);
        run_case(8'd3);
        run_case(8'(LEAST_HOLD_COUNT));
        run_case(8'd255);

        glitch_between_edges();
        glitch_across_edge();
        stop_mid_step();
        reset_mid_step();

        #(IDLE_NS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
