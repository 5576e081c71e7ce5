// ---------------------------------------------------------------------------
// shaped_noise.sv  seeded noise current with one-pole sections
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One sample a clock period T, held over that period, for a one-sided
// spectrum S(f) = white + sum_k level_k / (1 + (f / pole_k)^2).
//
//   white part   x = sqrt(white / (2 T)) g
//   section k    a = exp(-2 pi pole_k T)
//                sigma^2 = level_k (1 - a) / (2 T (1 + a))
//                x[n+1] = a x[n] + sigma sqrt(1 - a^2) g
//
// g is a fresh unit normal draw. A held sample of variance sigma^2 has the
// low-frequency density 2 T sigma^2 (1 + a) / (1 - a), which is level_k, and
// for pole_k T << 1 its variance is level_k pi pole_k / 2, the integral of the
// section. The white sample's variance is white / (2 T), the integral of the
// white part up to half the clock. Each section starts from a stationary draw.

module shaped_noise;

    localparam real PI = 3.14159265358979323846;

    real    period = 1.0e-6;
    real    white  = 0.0;
    integer sections = 0;
    real    coefficient[];
    real    deviation[];
    real    state[];
    integer random_state = 1;

    // unit normal draw
    function automatic real normal();
        normal = $dist_normal(random_state, 0, 1000000) * 1.0e-6;
    endfunction

    task automatic configure(input real clock_period, input real white_level,
                             input integer count);
        period       = clock_period;
        white        = white_level;
        sections     = count;
        coefficient  = new[count];
        deviation    = new[count];
        state        = new[count];
    endtask

    task automatic set_section(input integer k, input real pole, input real level);
        real a;
        a = $exp(-2.0 * PI * pole * period);
        coefficient[k] = a;
        deviation[k]   = $sqrt(level * (1.0 - a) / (2.0 * period * (1.0 + a)));
    endtask

    task automatic restart(input integer seed);
        random_state = seed;
        for (int k = 0; k < sections; k++)
            state[k] = deviation[k] * normal();
    endtask

    // next held sample
    task automatic step(output real value);
        value = $sqrt(white / (2.0 * period)) * normal();
        for (int k = 0; k < sections; k++) begin
            value    += state[k];
            state[k] = coefficient[k] * state[k]
                       + deviation[k] * $sqrt(1.0 - coefficient[k] ** 2) * normal();
        end
    endtask

endmodule
