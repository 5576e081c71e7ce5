// ---------------------------------------------------------------------------
// converter_model.sv  real-number model of the analog path
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// vint is referred to vth throughout, so the comparator decides on its sign.
module converter_model (
    input  logic clk,
    input  logic up,
    input  logic dn,
    input  logic rst,
    output logic comp
);

    localparam real CLOCK_PERIOD   = 1.0e-6;
    localparam real ELECTRON       = 1.602176634e-19;
    localparam int  SHOT_SEED      = 1;
    localparam int  ISNS_SEED      = 2;
    localparam int  REFERENCE_SEED = 3;
    localparam int  THRESHOLD_SEED = 4;

    // ------------------------------------------------------------------------
    // Parameters, nominal until a file is loaded
    // ------------------------------------------------------------------------

    string  corner              = "nominal";
    real    reference_current   = 5.0e-9;
    real    pedestal_current    = 100.0e-12;
    real    we_leakage_current  = 0.0;
    real    capacitance         = 2.0e-12;
    real    align_voltage       = 0.34;
    real    leakage_current     = 0.0;
    real    threshold_noise     = 0.0;
    real    fold_charge_current[] = '{0.0};
    real    fold_charge[]         = '{0.0};
    real    down_edge_charge[]    = '{0.0};
    real    loop_crossover      = 1.0;
    real    isns_noise_current  = 100.0e-12;

    // testbench controls
    real    sensor_current = 0.0;
    bit     noise_on       = 1'b0;
    integer seed           = 1;

    // which sources draw when noise_on is set
    bit     shot_noise_on      = 1'b1;
    bit     isns_noise_on      = 1'b1;
    bit     reference_noise_on = 1'b1;
    bit     threshold_noise_on = 1'b1;

    // state
    real    vint = 0.34;
    real    residue = 0.0;
    real    shot_sample, isns_sample, reference_sample, threshold_sample;
    integer threshold_state;

    shaped_noise shot_noise ();
    shaped_noise isns_noise ();
    shaped_noise reference_noise ();

    initial begin
        comp = 1'b0;
        shot_noise.configure(CLOCK_PERIOD, 0.0, 0);
        isns_noise.configure(CLOCK_PERIOD, 0.0, 0);
        reference_noise.configure(CLOCK_PERIOD, 0.0, 0);
    end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    string file_names[$];
    string file_texts[$];

    // Icarus reads "\r" as a plain r, so the blanks are given as codes.
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10
               || character == 8'd13;
    endfunction

    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && is_blank(text[first]))
            first++;
        while (last >= first && is_blank(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // A plain decimal number: sign, digits with one point, optional exponent.
    function automatic bit is_number(input string text);
        int  position, digits, exponent_digits;
        bit  point;
        position = 0;
        digits   = 0;
        point    = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len()) begin
            if (text[position] >= "0" && text[position] <= "9")
                digits++;
            else if (text[position] == "." && !point)
                point = 1;
            else
                break;
            position++;
        end
        if (digits == 0)
            return 0;
        if (position == text.len())
            return 1;
        if (text[position] != "e" && text[position] != "E")
            return 0;
        position++;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        exponent_digits = 0;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            exponent_digits++;
            position++;
        end
        return exponent_digits > 0 && position == text.len();
    endfunction

    function automatic int find_name(input string name);
        foreach (file_names[k])
            if (file_names[k] == name)
                return k;
        return -1;
    endfunction

    // Every name taken is struck off, so that leftovers are unknown names.
    string used_names[$];

    function automatic real take(input string name);
        int  k;
        real value;
        k = find_name(name);
        if (k < 0)
            $fatal(1, "converter_model: parameter %s is missing", name);
        if (!is_number(file_texts[k]))
            $fatal(1, "converter_model: parameter %s = '%s' is not a number",
                   name, file_texts[k]);
        value = file_texts[k].atoreal();
        if (value - value != 0.0)
            $fatal(1, "converter_model: parameter %s = '%s' is not finite",
                   name, file_texts[k]);
        used_names.push_back(name);
        return value;
    endfunction

    function automatic int take_count(input string name);
        real value;
        value = take(name);
        if (value < 1.0 || value != $floor(value) || value > 1000.0)
            $fatal(1, "converter_model: %s = %g is not a count", name, value);
        return int'(value);
    endfunction

    function automatic string numbered(input string name, input int k);
        return $sformatf("%s_%0d", name, k);
    endfunction

    task automatic load_parameters(input string path);
        integer file, equals, line_number, count, comment;
        string  line, name, text;
        real    pole, level;

        file_names.delete();
        file_texts.delete();
        used_names.delete();

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "converter_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            comment = -1;
            for (int k = 0; k < line.len() && comment < 0; k++)
                if (line[k] == "#")
                    comment = k;
            if (comment == 0)
                line = "";
            else if (comment > 0)
                line = line.substr(0, comment - 1);
            line = trim(line);
            if (line.len() == 0)
                continue;
            equals = -1;
            for (int k = 0; k < line.len() && equals < 0; k++)
                if (line[k] == "=")
                    equals = k;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "converter_model: %s line %0d is not 'name = value'",
                       path, line_number);
            name = trim(line.substr(0, equals - 1));
            text = trim(line.substr(equals + 1, line.len() - 1));
            if (find_name(name) >= 0)
                $fatal(1, "converter_model: %s line %0d repeats %s", path,
                       line_number, name);
            file_names.push_back(name);
            file_texts.push_back(text);
        end
        $fclose(file);

        // corner, the one word
        if (find_name("corner") < 0)
            $fatal(1, "converter_model: parameter corner is missing");
        corner = file_texts[find_name("corner")];
        used_names.push_back("corner");

        // currents, capacitance and voltages
        reference_current  = take("reference_current");
        pedestal_current   = take("pedestal_current");
        we_leakage_current = take("we_leakage_current");
        capacitance        = take("capacitance");
        align_voltage      = take("align_voltage");
        leakage_current    = take("leakage_current");
        threshold_noise    = take("threshold_noise");
        loop_crossover     = take("loop_crossover");
        isns_noise_current = take("isns_noise_current");
        if (reference_current <= 0.0 || capacitance <= 0.0 || isns_noise_current <= 0.0
            || threshold_noise < 0.0 || loop_crossover <= 0.0)
            $fatal(1, "converter_model: a current, capacitance or noise in %s is out of range",
                   path);

        // fold charge and its share at the fall of up, against pass current
        count = take_count("fold_charge_points");
        fold_charge_current = new[count];
        fold_charge         = new[count];
        down_edge_charge    = new[count];
        for (int k = 0; k < count; k++) begin
            fold_charge_current[k] = take(numbered("fold_charge_current", k + 1));
            fold_charge[k]         = take(numbered("fold_charge", k + 1));
            down_edge_charge[k]    = take(numbered("down_edge_charge", k + 1));
            if (k > 0 && fold_charge_current[k] <= fold_charge_current[k - 1])
                $fatal(1, "converter_model: fold_charge_current_%0d is not ascending", k + 1);
        end

        // isns noise
        isns_noise.configure(CLOCK_PERIOD, take("isns_noise_white"),
                             take_count("isns_noise_poles"));
        for (int k = 0; k < isns_noise.sections; k++) begin
            pole  = take(numbered("isns_noise_pole", k + 1));
            level = take(numbered("isns_noise_level", k + 1));
            if (pole <= 0.0 || level < 0.0)
                $fatal(1, "converter_model: isns noise section %0d is out of range", k + 1);
            isns_noise.set_section(k, pole, level);
        end
        if (isns_noise.white < 0.0)
            $fatal(1, "converter_model: isns_noise_white is negative");

        // reference noise
        reference_noise.configure(CLOCK_PERIOD, take("reference_noise_white"),
                                  take_count("reference_noise_poles"));
        for (int k = 0; k < reference_noise.sections; k++) begin
            pole  = take(numbered("reference_noise_pole", k + 1));
            level = take(numbered("reference_noise_level", k + 1));
            if (pole <= 0.0 || level < 0.0)
                $fatal(1, "converter_model: reference noise section %0d is out of range", k + 1);
            reference_noise.set_section(k, pole, level);
        end
        if (reference_noise.white < 0.0)
            $fatal(1, "converter_model: reference_noise_white is negative");

        // unknown names
        foreach (file_names[k]) begin
            bit known;
            known = 0;
            foreach (used_names[j])
                if (used_names[j] == file_names[k])
                    known = 1;
            if (!known)
                $fatal(1, "converter_model: unknown parameter %s in %s", file_names[k], path);
        end
    endtask

    // ------------------------------------------------------------------------
    // Currents
    // ------------------------------------------------------------------------

    function automatic real pass_current();
        return sensor_current + pedestal_current + we_leakage_current;
    endfunction

    // piecewise linear in the fold charge currents, held beyond the end points
    function automatic real charge_at(input real current, input real charges[]);
        int last;
        last = charges.size() - 1;
        if (current <= fold_charge_current[0])
            return charges[0];
        if (current >= fold_charge_current[last])
            return charges[last];
        for (int k = 1; k <= last; k++)
            if (current <= fold_charge_current[k])
                return charges[k - 1] + (charges[k] - charges[k - 1])
                       * (current - fold_charge_current[k - 1])
                       / (fold_charge_current[k] - fold_charge_current[k - 1]);
        return charges[last];
    endfunction

    // The sensor's shot noise 2 q Is passes the loop's one-pole low-pass. Above
    // the crossover the pass device's channel noise, part of the isns spectrum,
    // stands in for it, so it is never added a second time.
    task automatic restart_noise();
        shot_noise.configure(CLOCK_PERIOD, 0.0, 1);
        shot_noise.set_section(0, loop_crossover,
                               2.0 * ELECTRON * (sensor_current > 0.0 ? sensor_current : 0.0));
        shot_noise.restart(seed * 16 + SHOT_SEED);
        isns_noise.restart(seed * 16 + ISNS_SEED);
        reference_noise.restart(seed * 16 + REFERENCE_SEED);
        threshold_state = seed * 16 + THRESHOLD_SEED;
    endtask

    task automatic draw_noise();
        real isns_scale;
        shot_sample      = 0.0;
        isns_sample      = 0.0;
        reference_sample = 0.0;
        if (!noise_on)
            return;
        isns_scale = $sqrt((pass_current() > 0.0 ? pass_current() : 0.0) / isns_noise_current);
        shot_noise.step(shot_sample);
        isns_noise.step(isns_sample);
        reference_noise.step(reference_sample);
        if (!shot_noise_on)      shot_sample      = 0.0;
        if (!isns_noise_on)      isns_sample      = 0.0;
        if (!reference_noise_on) reference_sample = 0.0;
        isns_sample *= isns_scale;
    endtask

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------

    // Controls as they were over the interval now ending.
    logic    clk_held = 1'b0, up_held = 1'b0, dn_held = 1'b0, rst_held = 1'b1;
    realtime last_time = 0.0;

    // dQ = (up (Is + Iped + Iwe + i_isns + i_shot) - dn (Iref + i_ref) + Ileak) dt
    task automatic integrate();
        real dt, dq;
        dt = ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        if (dt <= 0.0 || rst_held)
            return;
        dq = leakage_current * dt;
        if (up_held)
            dq += (pass_current() + isns_sample + shot_sample) * dt;
        if (dn_held)
            dq -= (reference_current + reference_sample) * dt;
        vint += dq / capacitance;
    endtask

    always @(clk or up or dn or rst or sensor_current) begin
        integrate();

        // The switch charge comes in two parts, one as up falls and dn rises
        // and the rest of the fold's residual charge as up rises again,
        // including the end of align. A fold with no down-clock keeps up high
        // and switches nothing.
        if (up_held && !up)
            vint += charge_at(pass_current(), down_edge_charge) / capacitance;
        if (!up_held && up && !rst)
            vint += (charge_at(pass_current(), fold_charge)
                     - charge_at(pass_current(), down_edge_charge)) / capacitance;

        // New noise samples at each rising edge, held for the clock period.
        // Every conversion restarts its noise from the seed as the align phase
        // begins, so that conversions run in one process are independent.
        if (clk && !clk_held)
            draw_noise();
        if (!rst && rst_held) begin
            restart_noise();
            draw_noise();
        end

        // comparator decides at each falling edge
        if (!clk && clk_held) begin
            threshold_sample = 0.0;
            if (noise_on && threshold_noise_on)
                threshold_sample = threshold_noise
                                   * $dist_normal(threshold_state, 0, 1000000) * 1.0e-6;
            comp <= (vint + threshold_sample > 0.0);
        end

        // residue left as reset closes
        if (rst && !rst_held)
            residue = vint;

        clk_held = clk;
        up_held  = up;
        dn_held  = dn;
        rst_held = rst;
        if (rst)
            vint = align_voltage;
    end

endmodule
