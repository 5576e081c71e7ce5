// ---------------------------------------------------------------------------
// fold_sequencer_cosim.sv  d_cosim wrapper with one vector each way
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Verilator's vlnggen reorders scalar ports, so ngspice sees exactly one input
// and one output vector. The a-device lists each vector from its top bit down:
// [clk rst_n start comp] [up dn rst done count15 ... count0].
//
// rst leaves inverted and the a-device inverts it back (~ on its node),
// because d_cosim holds every output at 0 for the operating point, and the
// operating point must have the integrator in reset.
module fold_sequencer_cosim #(
    parameter int FOLDS       = 64,
    parameter int FOLD_CLOCKS = 256
) (
    input  logic [3:0]  digital_in,
    output logic [19:0] digital_out
);

    logic        up, dn, rst, done;
    logic [15:0] count;

    fold_sequencer #(
        .FOLDS       (FOLDS),
        .FOLD_CLOCKS (FOLD_CLOCKS)
    ) sequencer (
        .clk   (digital_in[3]),
        .rst_n (digital_in[2]),
        .start (digital_in[1]),
        .comp  (digital_in[0]),
        .up    (up),
        .dn    (dn),
        .rst   (rst),
        .count (count),
        .done  (done)
    );

    assign digital_out = {up, dn, !rst, done, count};

endmodule
