// ---------------------------------------------------------------------------
// fold_sequencer_tb.sv  self-checking bench of the sequencer on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_sequencer_tb;

    import fold_sequencer_modes::*;

    localparam int  SHORT_FOLDS        = 4;
    localparam int  SHORT_FOLD_CLOCKS  = 16;
    localparam int  OVER_RANGE_CLOCKS  = 34000;
    localparam real OVER_RANGE_CURRENT = 6.0e-9;
    localparam int  HOLD_CLOCKS        = 50;
    localparam int  SWEEP_POINTS       = 26;

    // the model's nominal defaults
    localparam real REFERENCE_CURRENT  = 5.0e-9;
    localparam real PEDESTAL_CURRENT   = 100.0e-12;

    logic clk = 1'b0;
    always #500 clk = ~clk;

    fold_sequencer_harness #(.NAME("full")) full (.clk(clk));

    fold_sequencer_harness #(
        .NAME        ("short"),
        .FOLDS       (SHORT_FOLDS),
        .FOLD_CLOCKS (SHORT_FOLD_CLOCKS)
    ) short (.clk(clk));

    int failures = 0;
    int checks   = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL bench at %0d ns: %s", $time, what);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Count against the ideal
    // ------------------------------------------------------------------------

    // The align phase leaves vint between 0.5 and 1.5 reference steps below
    // vth and the last fold between 1.5 reference steps below and half a pass
    // step above, because comp is decided half a clock before it is sampled.
    // So the count lies in (ideal - 1.5 - p / 2, ideal + 1), with the pass
    // step p = (Is + Iped) / Iref in reference steps.
    function automatic void check_count(input string name, input int folds,
                                        input int fold_clocks, input real current,
                                        input int seen);
        real ideal, ratio, low, high;
        ratio = (current + PEDESTAL_CURRENT) / REFERENCE_CURRENT;
        ideal = folds * fold_clocks * ratio;
        low   = ideal - 1.5 - 0.5 * ratio;
        high  = ideal + 1.0;
        check(seen > low && seen < high,
              $sformatf("%s count at %.4g A: expected in (%.3f, %.3f), ideal %.3f, seen %0d",
                        name, current, low, high, ideal, seen));
        $display("%s count at %.4g A: %0d, ideal %.3f, error %.3f LSB",
                 name, current, seen, ideal, seen - ideal);
    endfunction

    // ------------------------------------------------------------------------
    // Full conversions: 64 folds of 256 clocks
    // ------------------------------------------------------------------------

    real full_currents[] = '{0.0, 0.37e-9, 1.0e-9, 2.5e-9, 4.0e-9, 5.0e-9};

    task automatic run_full();
        int  result, previous;
        bit  finished;

        foreach (full_currents[k]) begin
            full.convert(full_currents[k], result, finished);
            check_count("full", 64, 256, full_currents[k], result);
            check(full.up_clocks == 64 * 256,
                  $sformatf("full up-clocks at %.4g A: expected %0d, seen %0d",
                            full_currents[k], 64 * 256, full.up_clocks));
            check(full.down_clocks == result,
                  $sformatf("full down-clocks at %.4g A: expected the count %0d, seen %0d",
                            full_currents[k], result, full.down_clocks));
        end

        // over-range
        full.convert(OVER_RANGE_CURRENT, result, finished);
        check(finished && result == 16'hFFFF,
              $sformatf("over-range count: expected 65535, seen %0d", result));
        check(full.conversion_clocks == OVER_RANGE_CLOCKS,
              $sformatf("over-range end: expected done %0d clocks after start, seen %0d",
                        OVER_RANGE_CLOCKS, full.conversion_clocks));

        // done held until the next start, count until the next conversion ends
        previous = full.count;
        repeat (HOLD_CLOCKS) begin
            @(negedge full.clk);
            check(full.done === 1'b1 && full.count === previous[15:0],
                  $sformatf("full hold: expected done 1 count %0d, seen done %b count %0d",
                            previous, full.done, full.count));
        end

        // the next conversion replaces the over-range count as it ends
        full.convert(1.0e-9, result, finished);
        check_count("full after over-range", 64, 256, 1.0e-9, result);
        check(full.lowest_held == 16'hFFFF,
              $sformatf("full after over-range: expected 65535 held until done, lowest seen %0d",
                        full.lowest_held));
    endtask

    // ------------------------------------------------------------------------
    // Short conversions: sweep, stray starts, start held high, reset
    // ------------------------------------------------------------------------


    mode_t stray_modes [4] = '{RESET, ALIGN, UP, DOWN};

    task automatic run_short();
        int  result, reference_count, reference_clocks, previous, done_clocks, held_clocks;
        bit  finished;
        real current;

        // sweep of 0 to 5 nA
        for (int k = 0; k < SWEEP_POINTS; k++) begin
            current = 5.0e-9 * k / (SWEEP_POINTS - 1);
            short.convert(current, result, finished);
            check_count("short", SHORT_FOLDS, SHORT_FOLD_CLOCKS, current, result);
            check(short.up_clocks == SHORT_FOLDS * SHORT_FOLD_CLOCKS,
                  $sformatf("short up-clocks at %.4g A: expected %0d, seen %0d", current,
                            SHORT_FOLDS * SHORT_FOLD_CLOCKS, short.up_clocks));
            check(short.down_clocks == result,
                  $sformatf("short down-clocks at %.4g A: expected the count %0d, seen %0d",
                            current, result, short.down_clocks));
        end
        check(short.total_skipped_folds > 0,
              "no fold ended without a down-clock, so the skip of DOWN went unchecked");

        // idle after done
        previous = short.count;
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            check(short.done === 1'b1 && short.count === previous[15:0] && short.rst === 1'b1,
                  $sformatf("short hold: expected done 1 count %0d rst 1, seen done %b count %0d rst %b",
                            previous, short.done, short.count, short.rst));
        end

        // stray starts in RESET, ALIGN, UP and DOWN change nothing
        short.convert(2.0e-9, reference_count, finished);
        reference_clocks = short.conversion_clocks;
        foreach (stray_modes[k]) begin
            mode_t target;
            target = stray_modes[k];
            @(negedge clk);
            short.model.sensor_current = 2.0e-9;
            short.pulse_start();
            while (short.mode != target && short.done !== 1'b1)
                @(negedge clk);
            check(short.mode == target,
                  $sformatf("no %s seen for a stray start", target.name()));
            short.pulse_start();
            short.wait_done(finished);
            check(short.count == reference_count && short.conversion_clocks == reference_clocks,
                  $sformatf("start in %s: expected count %0d after %0d clocks, seen %0d after %0d",
                            target.name(), reference_count, reference_clocks,
                            short.count, short.conversion_clocks));
        end

        // start pulsed: the last result stays on count through the next
        // conversion and changes only as done rises
        short.convert(4.0e-9, previous, finished);
        short.convert(0.5e-9, result, finished);
        check_count("short, start pulsed", SHORT_FOLDS, SHORT_FOLD_CLOCKS, 0.5e-9, result);
        check(short.lowest_held == previous && short.highest_held == previous,
              $sformatf("start pulsed: expected %0d held until done, seen %0d to %0d",
                        previous, short.lowest_held, short.highest_held));

        // start held high over three conversions: done lasts one clock, and
        // each result stays on count until the next conversion ends
        @(negedge clk);
        short.model.sensor_current = 1.0e-9;
        short.start = 1'b1;
        @(negedge clk);
        short.wait_done(finished);
        for (int conversion = 0; conversion < 3; conversion++) begin
            result = short.count;
            check_count("short, start held high", SHORT_FOLDS, SHORT_FOLD_CLOCKS, 1.0e-9, result);
            done_clocks = 0;
            while (short.done === 1'b1 && done_clocks < 5) begin
                @(negedge clk);
                done_clocks++;
            end
            check(done_clocks == 1,
                  $sformatf("start held high: expected done for 1 clock, seen %0d", done_clocks));
            check(short.rst === 1'b1 && short.count === result[15:0],
                  $sformatf("start held high: expected rst 1 count %0d after DONE, seen rst %b count %0d",
                            result, short.rst, short.count));
            if (conversion == 2)
                short.start = 1'b0;
            held_clocks = 0;
            while (short.done !== 1'b1 && held_clocks < 2000) begin
                check(short.count === result[15:0],
                      $sformatf("start held high: expected count %0d held, seen %0d",
                                result, short.count));
                @(negedge clk);
                held_clocks++;
            end
            check(short.done === 1'b1, "start held high: the next conversion did not end");
        end

        // asynchronous reset in the middle of a conversion clears the result
        @(negedge clk);
        check(short.count > 0, "reset in a conversion: no result to clear");
        short.model.sensor_current = 3.0e-9;
        short.pulse_start();
        repeat (180) @(negedge clk);
        short.reset_outputs("during a conversion");
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            check(short.rst === 1'b1 && short.done === 1'b0 && short.count === 16'd0
                  && short.up === 1'b0 && short.dn === 1'b0,
                  $sformatf("idle after reset: expected rst 1 done 0 count 0, seen rst %b done %b count %0d",
                            short.rst, short.done, short.count));
        end
        short.convert(3.0e-9, result, finished);
        check_count("short after reset", SHORT_FOLDS, SHORT_FOLD_CLOCKS, 3.0e-9, result);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        full.reset_outputs("at power-up");
        short.reset_outputs("at power-up");
        repeat (5) @(negedge clk);

        fork
            run_full();
            run_short();
        join

        failures += full.failures + short.failures;
        checks   += full.checks + short.checks;
        $display("conversions = %0d", full.conversions_started + short.conversions_started);
        $display("skipped_folds = %0d", full.total_skipped_folds + short.total_skipped_folds);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of logic bench");
        $finish;
    end

endmodule
