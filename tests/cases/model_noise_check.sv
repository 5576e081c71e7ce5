// ---------------------------------------------------------------------------
// model_noise_check.sv  variance of one shaped_noise sequence
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// +white=, +pole=, +level= (pole 0 for none), +samples=, +seed=
module model_noise_check;

    shaped_noise noise ();

    initial begin
        real    white, pole, level, value, total, squares;
        integer samples, seed;

        if (!$value$plusargs("white=%f", white) || !$value$plusargs("pole=%f", pole)
            || !$value$plusargs("level=%f", level)
            || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("seed=%d", seed))
            $fatal(1, "model_noise_check: a plusarg is missing");

        noise.configure(1.0e-6, white, pole > 0.0 ? 1 : 0);
        if (pole > 0.0)
            noise.set_section(0, pole, level);
        noise.restart(seed);

        total   = 0.0;
        squares = 0.0;
        for (int n = 0; n < samples; n++) begin
            noise.step(value);
            total   += value;
            squares += value * value;
        end
        $display("variance %.6e", squares / samples - (total / samples) ** 2);
        $finish;
    end

endmodule
