// ---------------------------------------------------------------------------
// conversion_bench.sv  model conversions listed in a job file
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Plusargs: +parameters=FILE (optional, nominal model without it) and
// +jobs=FILE, one conversion a line as "sensor_current seed noise", where
// noise is off, all, isns, reference, shot or threshold. Each conversion
// prints one line:
//   conversion JOB count N clocks M folds F current I
// where F is the sequencer's fold total at done.
module conversion_bench;

    parameter int FOLDS       = 64;
    parameter int FOLD_CLOCKS = 256;

    localparam int WATCHDOG_CLOCKS = 40000;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic        comp, up, dn, rst, done;
    logic [15:0] count;

    always #500 clk = ~clk;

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

    task automatic select_noise(input string noise);
        model.noise_on           = (noise != "off");
        model.shot_noise_on      = (noise == "all" || noise == "shot");
        model.isns_noise_on      = (noise == "all" || noise == "isns");
        model.reference_noise_on = (noise == "all" || noise == "reference");
        model.threshold_noise_on = (noise == "all" || noise == "threshold");
        if (noise != "off" && noise != "all" && noise != "shot" && noise != "isns"
            && noise != "reference" && noise != "threshold")
            $fatal(1, "conversion_bench: unknown noise selection '%s'", noise);
    endtask

    task automatic convert(input int job, input real current, input int seed);
        realtime started;
        int      clocks;

        model.sensor_current = current;
        model.seed           = seed;

        @(negedge clk) start = 1'b1;
        @(posedge clk) started = $realtime;
        @(negedge clk) start = 1'b0;

        // done rises after the clock edge that ends the conversion, so it
        // is waited on directly to take the time at that edge.
        clocks = 0;
        while (!done) begin
            @(done or posedge clk);
            if (!done && ++clocks > WATCHDOG_CLOCKS)
                $fatal(1, "conversion_bench: job %0d never reached done", job);
        end
        if ($isunknown(count))
            $fatal(1, "conversion_bench: job %0d ended with an unknown count", job);
        $display("conversion %0d count %0d clocks %0d folds %0d current %.6e",
                 job, count, int'(($realtime - started) / 1000.0), sequencer.fold,
                 current);
    endtask

    initial begin
        string parameters, jobs, noise, line;
        integer file, fields, seed, job;
        real    current;

        if ($value$plusargs("parameters=%s", parameters))
            model.load_parameters(parameters);
        if (!$value$plusargs("jobs=%s", jobs))
            $fatal(1, "conversion_bench: no +jobs file");
        file = $fopen(jobs, "r");
        if (file == 0)
            $fatal(1, "conversion_bench: cannot open %s", jobs);

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        job = 0;
        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%f %d %s", current, seed, noise);
            if (fields != 3)
                $fatal(1, "conversion_bench: job line '%s' is not 'current seed noise'", line);
            select_noise(noise);
            convert(job, current, seed);
            job++;
        end
        $fclose(file);
        $display("jobs %0d", job);
        $finish;
    end

endmodule
