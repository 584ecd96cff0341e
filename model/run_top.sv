// ==============================================================================
// run_top.sv -- plusarg-driven run of the channel model
// ==============================================================================
module run_top;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        noise_on;
    logic [63:0] seed;
    real         dt_s;
    real         duration_s;
    real         charge_c = 0.0;
    real         out_diff;
    real         csa_out;
    logic        csa_clipped;

    real baseline_v;
    real csa_gain_v_per_c;
    real csa_tau_feedback_s;
    real csa_tau_rise_s;
    real csa_clip_low_v;
    real csa_clip_high_v;
    real pz_tau_zero_s;
    real pz_tau_pole_s;
    real shaper1_gain;
    real shaper1_tau_s;
    real biquad_gain;
    real biquad_f0_hz;
    real biquad_q;
    real biquad_tau_s;
    real driver_gain;
    real driver_tau_s;
    real driver_tau2_s;
    real noise_parallel_a_rthz;
    real noise_series_v_rthz;

    channel_model model (
        .clk(clk), .rst_n(rst_n), .dt_s(dt_s), .charge_c(charge_c), .noise_on(noise_on), .seed(seed),
        .baseline_v(baseline_v), .csa_gain_v_per_c(csa_gain_v_per_c),
        .csa_tau_feedback_s(csa_tau_feedback_s), .csa_tau_rise_s(csa_tau_rise_s),
        .csa_clip_low_v(csa_clip_low_v), .csa_clip_high_v(csa_clip_high_v),
        .pz_tau_zero_s(pz_tau_zero_s), .pz_tau_pole_s(pz_tau_pole_s),
        .shaper1_gain(shaper1_gain), .shaper1_tau_s(shaper1_tau_s),
        .biquad_gain(biquad_gain), .biquad_f0_hz(biquad_f0_hz), .biquad_q(biquad_q),
        .biquad_tau_s(biquad_tau_s), .driver_gain(driver_gain), .driver_tau_s(driver_tau_s),
        .driver_tau2_s(driver_tau2_s), .noise_parallel_a_rthz(noise_parallel_a_rthz),
        .noise_series_v_rthz(noise_series_v_rthz),
        .out_diff(out_diff), .csa_out(csa_out), .csa_clipped(csa_clipped)
    );

    // ------------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------------
    function automatic real real_plusarg(input string name);
        string text;
        string rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "run_top: plusarg +%s= is missing", name);
        if ($sscanf(text, "%f %s", value, rest) != 1)
            $fatal(1, "run_top: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic string text_plusarg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
            $fatal(1, "run_top: plusarg +%s= is missing", name);
        return text;
    endfunction

    function automatic longint count_plusarg(input string name);
        string  text;
        string  rest;
        longint value;
        text = text_plusarg(name);
        if ($sscanf(text, "%d %s", value, rest) != 1 || value < 0)
            $fatal(1, "run_top: +%s=%s is not a whole number", name, text);
        return value;
    endfunction

    function automatic void require(input bit condition, input string message);
        if (!condition)
            $fatal(1, "run_top: %s", message);
    endfunction

    // ------------------------------------------------------------------------------
    // Hits
    // ------------------------------------------------------------------------------
    // One "time_s charge_c" pair a line, times not decreasing; blank lines are
    // skipped and anything else stops the run.
    real    hit_time[$];
    real    hit_charge[$];

    task automatic read_hits(input string path);
        int    handle;
        int    line_number;
        string line;
        string rest;
        real   time_s;
        real   charge;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "run_top: hits file %s cannot be opened", path);
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", rest) != 1)
                continue;
            if ($sscanf(line, "%f %f %s", time_s, charge, rest) != 2)
                $fatal(1, "run_top: %s line %0d is not 'time_s charge_c'", path, line_number);
            if (time_s < 0.0 || time_s > duration_s)
                $fatal(1, "run_top: %s line %0d: hit at %g s is outside the run", path, line_number, time_s);
            if (hit_time.size() > 0 && time_s < hit_time[$])
                $fatal(1, "run_top: %s line %0d: hit times go backwards", path, line_number);
            hit_time.push_back(time_s);
            hit_charge.push_back(charge);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------
    longint steps;
    longint record_every;
    longint step;
    longint clip_events;
    int     next_hit;
    int     out_handle;
    int     probe_handle;
    string  probe_path;
    logic   was_clipped;

    initial begin
        baseline_v            = real_plusarg("baseline_v");
        csa_gain_v_per_c      = real_plusarg("csa_gain_v_per_c");
        csa_tau_feedback_s    = real_plusarg("csa_tau_feedback_s");
        csa_tau_rise_s        = real_plusarg("csa_tau_rise_s");
        csa_clip_low_v        = real_plusarg("csa_clip_low_v");
        csa_clip_high_v       = real_plusarg("csa_clip_high_v");
        pz_tau_zero_s         = real_plusarg("pz_tau_zero_s");
        pz_tau_pole_s         = real_plusarg("pz_tau_pole_s");
        shaper1_gain          = real_plusarg("shaper1_gain");
        shaper1_tau_s         = real_plusarg("shaper1_tau_s");
        biquad_gain           = real_plusarg("biquad_gain");
        biquad_f0_hz          = real_plusarg("biquad_f0_hz");
        biquad_q              = real_plusarg("biquad_q");
        biquad_tau_s          = real_plusarg("biquad_tau_s");
        driver_gain           = real_plusarg("driver_gain");
        driver_tau_s          = real_plusarg("driver_tau_s");
        driver_tau2_s         = real_plusarg("driver_tau2_s");
        noise_parallel_a_rthz = real_plusarg("noise_parallel_a_rthz");
        noise_series_v_rthz   = real_plusarg("noise_series_v_rthz");
        dt_s                  = real_plusarg("dt");
        duration_s            = real_plusarg("duration");
        seed                  = count_plusarg("seed");
        noise_on              = count_plusarg("noise") != 0;
        record_every          = count_plusarg("record_every");

        // Parameter ranges
        require(dt_s > 0.0 && duration_s >= dt_s, "dt and duration must be positive, duration at least dt");
        require(csa_tau_feedback_s > 0.0, "csa_tau_feedback_s must be positive");
        require(csa_tau_rise_s >= 0.0 && shaper1_tau_s >= 0.0 && biquad_tau_s >= 0.0
                && driver_tau_s >= 0.0 && driver_tau2_s >= 0.0 && pz_tau_zero_s >= 0.0
                && pz_tau_pole_s >= 0.0, "time constants must not be negative");
        require(pz_tau_pole_s > 0.0 || pz_tau_zero_s == 0.0, "a pole-zero zero needs a pole");
        require(biquad_f0_hz > 0.0 && biquad_f0_hz * dt_s < 0.5, "biquad_f0_hz must lie between 0 and 1/(2 dt)");
        require(biquad_q > 0.0, "biquad_q must be positive");
        require(csa_clip_low_v < 0.0 && csa_clip_high_v > 0.0, "the CSA clip levels must lie either side of 0");
        require(noise_parallel_a_rthz >= 0.0 && noise_series_v_rthz >= 0.0, "noise densities must not be negative");
        require(record_every >= 1, "record_every must be at least 1");
        require(noise_on !== 1'bx && seed !== 64'bx, "seed and noise must be set");

        read_hits(text_plusarg("hits"));
        out_handle = $fopen(text_plusarg("out"), "w");
        require(out_handle != 0, "the output file cannot be written");
        probe_handle = 0;
        if ($value$plusargs("probe=%s", probe_path)) begin
            probe_handle = $fopen(probe_path, "w");
            require(probe_handle != 0, "the probe file cannot be written");
        end

        // Reset, two steps
        repeat (2) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
        rst_n = 1'b1;

        // Steps
        steps       = longint'(duration_s / dt_s);
        next_hit    = 0;
        clip_events = 0;
        was_clipped = 1'b0;
        for (step = 0; step < steps; step++) begin
            charge_c = 0.0;
            while (next_hit < hit_time.size() && longint'(hit_time[next_hit] / dt_s) <= step) begin
                charge_c += hit_charge[next_hit];
                next_hit++;
            end
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if (csa_clipped && !was_clipped)
                clip_events++;
            was_clipped = csa_clipped;
            if (step % record_every == 0) begin
                $fwrite(out_handle, "%.10e %.9e\n", step * dt_s, out_diff);
                if (probe_handle != 0)
                    $fwrite(probe_handle, "%.10e %.9e %0d\n", step * dt_s, csa_out, csa_clipped);
            end
        end

        $fclose(out_handle);
        if (probe_handle != 0)
            $fclose(probe_handle);
        $display("steps = %0d", steps);
        $display("csa_clip_events = %0d", clip_events);
        $finish;
    end
endmodule
