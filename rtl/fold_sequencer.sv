// ---------------------------------------------------------------------------
// fold_sequencer.sv  fold sequencer and down-clock counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module fold_sequencer #(
    parameter int FOLDS             = 64,
    parameter int FOLD_CLOCKS       = 256,
    parameter int RESET_CLOCKS      = 8,
    parameter int OVER_RANGE_CLOCKS = 34000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        comp,
    output logic        up,
    output logic        dn,
    output logic        rst,
    output logic [15:0] count,
    output logic        done
);

    typedef enum logic [2:0] {
        IDLE  = 3'd0,
        RESET = 3'd1,
        ALIGN = 3'd2,
        UP    = 3'd3,
        DOWN  = 3'd4,
        DONE  = 3'd5
    } state_t;

    localparam int PHASE_WIDTH = $clog2(FOLD_CLOCKS + RESET_CLOCKS + 1);
    localparam int FOLD_WIDTH  = $clog2(FOLDS + 1);
    localparam int TIME_WIDTH  = $clog2(OVER_RANGE_CLOCKS + 1);

    state_t                 state, state_next;
    logic [PHASE_WIDTH-1:0] phase, phase_next;
    logic [FOLD_WIDTH-1:0]  fold, fold_next;
    logic [TIME_WIDTH-1:0]  elapsed;
    logic [15:0]            total, total_next;
    logic                   over_range;
    logic                   finished;

    assign over_range = (elapsed >= TIME_WIDTH'(OVER_RANGE_CLOCKS - 1));

    // next state
    always_comb begin
        state_next = state;
        phase_next = phase;
        fold_next  = fold;
        total_next = total;

        case (state)
            IDLE, DONE: begin
                if (start) begin
                    state_next = RESET;
                    phase_next = '0;
                    fold_next  = '0;
                    total_next = '0;
                end
            end

            RESET: begin
                phase_next = phase + 1'b1;
                if (phase == PHASE_WIDTH'(RESET_CLOCKS - 1))
                    state_next = ALIGN;
            end

            ALIGN: begin
                if (!comp) begin
                    state_next = UP;
                    phase_next = '0;
                end
            end

            UP: begin
                phase_next = phase + 1'b1;
                if (phase == PHASE_WIDTH'(FOLD_CLOCKS - 1)) begin
                    fold_next = fold + 1'b1;
                    if (comp) begin
                        state_next = DOWN;
                        total_next = total + 1'b1;
                    end else if (fold == FOLD_WIDTH'(FOLDS - 1)) begin
                        state_next = DONE;
                    end else begin
                        phase_next = '0;
                    end
                end
            end

            DOWN: begin
                if (comp) begin
                    total_next = total + 1'b1;
                end else if (fold == FOLD_WIDTH'(FOLDS)) begin
                    state_next = DONE;
                end else begin
                    state_next = UP;
                    phase_next = '0;
                end
            end

            default: state_next = IDLE;
        endcase

        // Over-range ends the conversion whatever the phase, with a full-scale count.
        if ((state == RESET || state == ALIGN || state == UP || state == DOWN) && over_range) begin
            state_next = DONE;
            total_next = 16'hFFFF;
        end
    end

    assign finished = (state != IDLE && state != DONE) && (state_next == DONE);

    // state and counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            phase   <= '0;
            fold    <= '0;
            total   <= '0;
            elapsed <= '0;
        end else begin
            state <= state_next;
            phase <= phase_next;
            fold  <= fold_next;
            total <= total_next;
            if (state_next == RESET && (state == IDLE || state == DONE))
                elapsed <= '0;
            else if (state != IDLE && state != DONE)
                elapsed <= elapsed + 1'b1;
        end
    end

    // Result register: loaded as a conversion ends, with done, and held until
    // the next one ends, so that a start held high never clears a result.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (finished)
            count <= total_next;
    end

    // registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up   <= 1'b0;
            dn   <= 1'b0;
            rst  <= 1'b1;
            done <= 1'b0;
        end else begin
            up   <= (state_next == UP);
            dn   <= (state_next == ALIGN) || (state_next == DOWN);
            rst  <= (state_next == IDLE) || (state_next == RESET) || (state_next == DONE);
            done <= (state_next == DONE);
        end
    end

endmodule
