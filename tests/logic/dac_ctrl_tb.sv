// Self-checking testbench of dac_ctrl around a behavioural model of the trimmed DAC.
`timescale 1ns/1ps

module dac_ctrl_tb;

    localparam real TRIM_STEP = 0.004;       // full-scale ratio per trim code
    localparam real HALF_STEP = 0.002;
    localparam real BAND      = 0.125 / 127.5; // comparator resolution, 0.125 uA at full scale
    localparam int  SETTLE_CYCLES = 32;      // set-up held after the release
    localparam int  TRIM_CYCLES = 22;        // the search, its start cycle included

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] code = 8'd0;
    logic       cmp = 1'b0;
    logic [7:0] dac_code;
    logic [1:0] beta;
    logic [4:0] trim;
    logic [30:0] trim_units;
    logic       half, sel_sum, iref_en, sum_rst, strobe, ready;

    dac_ctrl dut (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // CLOCK
    initial begin
        #20;
        forever #50 clk = ~clk;
    end

    // COMPARATOR MODEL
    // The DAC output, as a ratio of IREF, is compared with 1 plus an offset.
    // Inside the band an adversarial comparator gives the wrong answer.
    real gain = 1.0;
    real offset = 0.0;
    real band = 0.0;
    int  strobes = 0;

    function automatic real ratio(input int code_trim, input bit code_half);
        return gain * (1.0 + TRIM_STEP * (code_trim - 15) + HALF_STEP * code_half);
    endfunction

    always @(posedge strobe) begin : compare
        real error;
        bit  high;

        error = ratio(trim, half) - 1.0 - offset;
        high  = error > 0.0;
        if (error < band && error > -band)
            high = !high;
        strobes++;
        check(!half && sel_sum && iref_en && !sum_rst,
              $sformatf("comparison set-up at trim %0d", trim));
        #20 cmp = high;
    end

    function automatic int best_code();
        int best = 0;
        for (int t = 1; t < 32; t++)
            if ((ratio(t, 1) - 1.0) ** 2 < (ratio(best, 1) - 1.0) ** 2)
                best = t;
        return best;
    endfunction

    // UNIT FINGERS
    // Finger n is on while the trim code exceeds n, checked between clock edges.
    always @(negedge clk)
        if (rst_n !== 1'bx)
            check(trim_units === (31'h7fffffff >> (5'd31 - trim)),
                  $sformatf("unit fingers %b at trim %0d", trim_units, trim));

    // TRIM SEQUENCE
    // rst_n is released 30 ns after an edge, away from the clock.
    task automatic run_trim(output int cycles);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #30 rst_n = 1'b1;
        strobes = 0;
        cycles = 0;
        do begin
            @(posedge clk);
            #1 cycles++;
            if (cycles <= SETTLE_CYCLES)
                check(trim == 5'd15 && half && !strobe, "set-up held while the core settles");
            if (!ready)
                check(dac_code == 8'd255 && sel_sum && iref_en, "full scale into SUM during the search");
        end while (!ready && cycles < SETTLE_CYCLES + 2 * TRIM_CYCLES);
    endtask

    function automatic bit setup_held();
        return dac_code == 8'd255 && beta == 2'd0 && trim == 5'd15 && half && sel_sum
            && iref_en && sum_rst && !strobe && !ready;
    endfunction

    // Icarus 13 gets $isunknown wrong on a concatenation, so the outputs are
    // gathered into one vector first.
    wire [51:0] outputs = {dac_code, beta, trim, trim_units, half, sel_sum, iref_en, sum_rst, strobe, ready};

    function automatic bit outputs_known();
        return !$isunknown(outputs);
    endfunction

    function automatic logic [1:0] beta_expected(input int value);
        if (value >= 64)
            return 2'd0;
        else if (value >= 16)
            return 2'd1;
        else if (value >= 4)
            return 2'd2;
        else
            return 2'd3;
    endfunction

    // Sweeps the untrimmed gain so that the ideal trim point moves across
    // several codes, and returns how many distinct best codes were met.
    task automatic sweep(input real sweep_offset, input real sweep_band,
                         input int tolerance, input string name, output int distinct);
        int cycles, best, previous, found;

        offset = sweep_offset;
        band = sweep_band;
        distinct = 0;
        previous = -1;
        for (int i = 0; i <= 60; i++) begin
            gain = 1.0 / (1.0 + TRIM_STEP * (12.03 + 0.1 * i - 14.5));
            best = best_code();
            if (best != previous)
                distinct++;
            previous = best;
            run_trim(cycles);
            check(cycles == SETTLE_CYCLES - 1 + TRIM_CYCLES, $sformatf("%s: %0d cycles to ready", name, cycles));
            check(strobes == 5, $sformatf("%s: %0d strobes", name, strobes));
            found = trim;
            check(found - best <= tolerance && best - found <= tolerance,
                  $sformatf("%s: gain %f found %0d, best %0d", name, gain, trim, best));
        end
    endtask

    initial begin
        int cycles, distinct;

        $timeformat(-9, 0, " ns", 0);

        // RESET STATE
        rst_n = 1'b0;
        #1 check(outputs_known(), "outputs known in reset before any clock");
        check(setup_held(), "trim set-up in reset before any clock");
        repeat (3) @(posedge clk);
        #1 check(setup_held() && outputs_known(), "trim set-up held with the clock running");

        // SEARCH ROUNDS TO THE NEAREST CODE
        sweep(0.0, 0.0, 0, "ideal comparator", distinct);
        check(distinct >= 6, $sformatf("sweep crosses %0d codes", distinct));
        sweep(0.0, BAND, 1, "adversarial comparator", distinct);
        sweep(BAND, BAND, 1, "positive offset", distinct);
        sweep(-BAND, BAND, 1, "negative offset", distinct);

        // ENDS OF THE TRIM RANGE
        offset = 0.0;
        band = 0.0;
        gain = 1.08;
        run_trim(cycles);
        check(trim == 5'd0, $sformatf("gain 1.08 found %0d", trim));
        gain = 0.92;
        run_trim(cycles);
        check(trim == 5'd31, $sformatf("gain 0.92 found %0d", trim));

        // NORMAL OPERATION
        // Code 0 keeps one unit in the array with the output into SUM.
        @(negedge clk);
        check(half && !iref_en && sum_rst && !strobe && dac_code == 8'd1 && sel_sum,
              "the first code, 0, loads with READY");
        for (int value = 0; value < 256; value++) begin
            code = value;
            @(posedge clk);
            #1 check(dac_code == (value == 0 ? 1 : value) && beta == beta_expected(value)
                     && sel_sum == (value == 0),
                     $sformatf("code %0d gives dac_code %0d beta %0d sel_sum %0d", value, dac_code, beta, sel_sum));
        end
        for (int value = 255; value >= 0; value -= 85) begin
            code = 8'd0;
            @(posedge clk);
            code = value;
            @(posedge clk);
            #1 check(dac_code == (value == 0 ? 1 : value) && sel_sum == (value == 0),
                     $sformatf("code 0 then %0d gives dac_code %0d sel_sum %0d", value, dac_code, sel_sum));
        end
        check(ready && trim == 5'd31, "trim held in normal operation");

        // RESET DURING OPERATION
        code = 8'd5;
        @(posedge clk);
        #40 rst_n = 1'b0;
        #1 check(setup_held() && outputs_known(), "asynchronous reset restores the set-up");
        repeat (3) @(posedge clk);
        #1 check(setup_held(), "set-up held after a later reset");

        // FIRST CODE LOADS WITH READY
        // IREF opens on the same edge, so the full scale never flows into SUM without it.
        code = 8'd200;
        run_trim(cycles);
        check(ready && dac_code == 8'd200 && !sel_sum && !iref_en,
              $sformatf("code 200 at READY gives dac_code %0d sel_sum %0d iref_en %0d", dac_code, sel_sum, iref_en));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
