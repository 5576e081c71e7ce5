// ---------------------------------------------------------------------------
// fold_sequencer_reset_tb.sv  unknown outputs after reset, Icarus
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_sequencer_reset_tb;

    localparam int FOLDS        = 4;
    localparam int FOLD_CLOCKS  = 16;
    localparam int CHECK_CLOCKS = 600;

    // Integrator stand-in in whole steps: vint above vth after reset, a
    // reference step down and a smaller sensor step up each clock.
    localparam int RESET_LEVEL  = 40;
    localparam int DOWN_STEP    = 10;
    localparam int UP_STEP      = 7;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        comp;
    logic        up, dn, rst, done;
    logic [15:0] count;

    int vint;
    int unknown_outputs;
    int clocks_checked;
    int conversions;

    fold_sequencer #(
        .FOLDS       (FOLDS),
        .FOLD_CLOCKS (FOLD_CLOCKS)
    ) dut (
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

    // 1 MHz clock
    initial clk = 1'b0;
    always #500 clk = ~clk;

    // comparator: decides at the falling edge, holds to the next one
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (rst === 1'b1)
                vint = RESET_LEVEL;
            else if (up === 1'b1)
                vint = vint + UP_STEP;
            else if (dn === 1'b1)
                vint = vint - DOWN_STEP;
            comp <= (vint > 0);
        end
    end

    // check every clock once reset is released
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            #1;
            clocks_checked++;
            // Icarus 13 gets $isunknown wrong in some expressions.
            if ((^{up, dn, rst, done, count}) === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("unknown output at %0d ns: up=%b dn=%b rst=%b done=%b count=%b",
                             $time, up, dn, rst, done, count);
            end
        end
    end

    // host: inputs unknown until reset, start low until a conversion is wanted
    initial begin
        unknown_outputs = 0;
        clocks_checked  = 0;
        conversions     = 0;
        vint            = RESET_LEVEL;
        rst_n           = 1'bx;
        start           = 1'bx;
        comp            = 1'bx;

        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b0;
        comp  = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        repeat (5) @(negedge clk);
        while (clocks_checked < CHECK_CLOCKS) begin
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            while (done !== 1'b1 && clocks_checked < CHECK_CLOCKS)
                @(negedge clk);
            if (done === 1'b1)
                conversions++;
            repeat (7) @(negedge clk);
        end

        $display("clocks_checked = %0d", clocks_checked);
        $display("conversions = %0d", conversions);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (conversions < 2)
            $fatal(1, "only %0d conversions finished", conversions);
        $display("end of reset test");
        $finish;
    end

endmodule
