// ---------------------------------------------------------------------------
// fold_sequencer_harness.sv  sequencer, model and clock-by-clock checker
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The checker predicts every output from the sequence in the architecture,
// section 2, and from the start and comp that the sequencer sampled.
module fold_sequencer_harness #(
    parameter string NAME        = "harness",
    parameter int    FOLDS       = 64,
    parameter int    FOLD_CLOCKS = 256
) (
    input logic clk
);

    localparam int RESET_CLOCKS      = 8;
    localparam int OVER_RANGE_CLOCKS = 34000;
    localparam int WATCHDOG_CLOCKS   = 40000;
    localparam int PRINTED_FAILURES  = 30;

    import fold_sequencer_modes::*;

    logic        rst_n;
    logic        start = 1'b0;
    logic        comp;
    logic        up, dn, rst, done;
    logic [15:0] count;

    int failures = 0;
    int checks   = 0;

    fold_sequencer #(
        .FOLDS       (FOLDS),
        .FOLD_CLOCKS (FOLD_CLOCKS)
    ) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .comp  (comp),
        .up    (up),
        .dn    (dn),
        .rst   (rst),
        .count (count),
        .done  (done)
    );

    converter_model model (
        .clk  (clk),
        .up   (up),
        .dn   (dn),
        .rst  (rst),
        .comp (comp)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL %s at %0d ns: %s", NAME, $time, what);
        end
    endfunction

    function automatic void check_value(input string what, input longint expected,
                                        input longint seen);
        check(expected == seen, $sformatf("%s expected %0d, seen %0d", what, expected, seen));
    endfunction

    // ------------------------------------------------------------------------
    // Expected sequence
    // ------------------------------------------------------------------------

    mode_t mode = IDLE;
    int    mode_clocks;          // clocks spent in the present RESET or UP
    int    folds_ended;
    int    expected_count = 0;   // running down-clock total
    int    expected_result = 0;  // held on count
    int    elapsed;              // clocks since the start edge

    // per conversion as seen on the outputs, read once done is seen
    int    up_clocks;
    int    down_clocks;
    int    skipped_folds;
    int    conversion_clocks;
    int    conversions_started = 0;
    int    lowest_held;          // count seen while a conversion runs
    int    highest_held;
    int    total_skipped_folds = 0;

    always @(posedge clk or negedge rst_n) begin
        bit    start_seen, comp_seen, over_range;
        mode_t next;
        int    previous_total;

        if (rst_n !== 1'b1) begin
            mode            = IDLE;
            expected_count  = 0;
            expected_result = 0;
        end else begin
            start_seen     = start;
            comp_seen      = comp;
            previous_total = sequencer.total;
            next           = mode;
            elapsed++;

            case (mode)
                IDLE, DONE: begin
                    if (start_seen) begin
                        next                = RESET;
                        mode_clocks         = 0;
                        folds_ended         = 0;
                        expected_count      = 0;
                        elapsed             = 0;
                        up_clocks           = 0;
                        down_clocks         = 0;
                        skipped_folds       = 0;
                        conversion_clocks   = 0;
                        lowest_held         = 65536;
                        highest_held        = -1;
                        conversions_started++;
                    end
                end

                RESET: begin
                    mode_clocks++;
                    if (mode_clocks == RESET_CLOCKS)
                        next = ALIGN;
                end

                ALIGN: begin
                    if (!comp_seen) begin
                        next        = UP;
                        mode_clocks = 0;
                    end
                end

                UP: begin
                    mode_clocks++;
                    if (mode_clocks == FOLD_CLOCKS) begin
                        folds_ended++;
                        mode_clocks = 0;
                        if (comp_seen) begin
                            next = DOWN;
                            expected_count++;
                        end else begin
                            skipped_folds++;
                            total_skipped_folds++;
                            if (folds_ended == FOLDS)
                                next = DONE;
                        end
                    end
                end

                DOWN: begin
                    if (comp_seen)
                        expected_count++;
                    else if (folds_ended == FOLDS)
                        next = DONE;
                    else
                        next = UP;
                end
            endcase

            over_range = (mode != IDLE && mode != DONE && elapsed == OVER_RANGE_CLOCKS);
            if (over_range) begin
                next           = DONE;
                expected_count = 16'hFFFF;
            end
            if (mode != IDLE && mode != DONE && next == DONE)
                expected_result = expected_count;

            // A fold that ends with comp low has no down-clock, so up must
            // return at once and the total must stay.
            if (mode == UP && next == UP && mode_clocks == 0 && !over_range) begin
                #1;
                check(up === 1'b1 && dn === 1'b0,
                      $sformatf("fold %0d skipped DOWN: expected up 1 dn 0 at the next clock, seen up %b dn %b",
                                folds_ended, up, dn));
                check_value("total after a fold without a down-clock", previous_total,
                            sequencer.total);
            end else begin
                #1;
            end

            mode = next;

            // seen on the outputs
            if (up === 1'b1)
                up_clocks++;
            if (dn === 1'b1 && up_clocks > 0)
                down_clocks++;
            if (done === 1'b1 && conversion_clocks == 0)
                conversion_clocks = elapsed;
            if (mode != IDLE && mode != DONE) begin
                lowest_held  = (int'(count) < lowest_held) ? int'(count) : lowest_held;
                highest_held = (int'(count) > highest_held) ? int'(count) : highest_held;
            end

            check_value("up", mode == UP, up);
            check_value("dn", mode == ALIGN || mode == DOWN, dn);
            check_value("rst", mode == IDLE || mode == RESET || mode == DONE, rst);
            check_value("done", mode == DONE, done);
            check_value("total", expected_count, sequencer.total);
            check_value("count", expected_result, count);
            check(!(up === 1'b1 && dn === 1'b1), "up and dn both high");
            // Icarus 13 gets $isunknown wrong inside larger expressions.
            check((^{up, dn, rst, done, count}) !== 1'bx,
                  $sformatf("unknown output: up %b dn %b rst %b done %b count %b",
                            up, dn, rst, done, count));
        end
    end

    // ------------------------------------------------------------------------
    // Host
    // ------------------------------------------------------------------------

    // Inputs change at the falling edge, half a clock from the sampling edge.
    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_done(output bit finished);
        int clocks;
        clocks = 0;
        while (done !== 1'b1 && clocks < WATCHDOG_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        finished = (done === 1'b1);
        check(finished, $sformatf("no done within %0d clocks", WATCHDOG_CLOCKS));
    endtask

    task automatic convert(input real current, output int result, output bit finished);
        @(negedge clk);
        model.sensor_current = current;
        pulse_start();
        wait_done(finished);
        result = count;
    endtask

    task automatic reset_outputs(input string when);
        @(negedge clk);
        #100;
        rst_n = 1'b0;
        #1;
        check_value($sformatf("up in reset (%s)", when), 0, up);
        check_value($sformatf("dn in reset (%s)", when), 0, dn);
        check_value($sformatf("rst in reset (%s)", when), 1, rst);
        check_value($sformatf("done in reset (%s)", when), 0, done);
        check_value($sformatf("count in reset (%s)", when), 0, count);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

endmodule
