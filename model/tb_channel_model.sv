// ==============================================================================
// tb_channel_model.sv -- single-hit peak and peaking time of the model
// ==============================================================================
module tb_channel_model;
    localparam real TAU      = 40e-9;
    localparam real DT       = 0.25e-9;
    localparam real GAIN     = -5e12;
    localparam real CHARGE   = -100e-15;
    localparam real BASELINE = -0.5;
    localparam real PI       = 3.141592653589793;
    localparam int  HIT_STEP = 400;
    localparam int  STEPS    = 2400;

    // Limits
    // The discrete poles lead the continuous response by about half a step
    // each, so the peaking time is allowed 1 % and the peak 0.5 %.
    localparam real PEAK_TOLERANCE    = 0.005;
    localparam real PEAKING_TOLERANCE = 0.01;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  charge_c = 0.0;
    real  out_diff;
    real  csa_out;
    logic csa_clipped;

    channel_model model (
        .clk(clk), .rst_n(rst_n), .dt_s(DT), .charge_c(charge_c), .noise_on(1'b0), .seed(64'd1),
        .baseline_v(BASELINE), .csa_gain_v_per_c(GAIN), .csa_tau_feedback_s(TAU), .csa_tau_rise_s(0.0),
        .csa_clip_low_v(-2.0), .csa_clip_high_v(2.0), .pz_tau_zero_s(50e-9), .pz_tau_pole_s(50e-9),
        .shaper1_gain(1.0), .shaper1_tau_s(TAU), .biquad_gain(1.0), .biquad_f0_hz(1.0 / (2.0 * PI * TAU)),
        .biquad_q(0.5), .biquad_tau_s(0.0), .driver_gain(2.0), .driver_tau_s(TAU), .driver_tau2_s(0.0),
        .noise_parallel_a_rthz(0.0), .noise_series_v_rthz(0.0),
        .out_diff(out_diff), .csa_out(csa_out), .csa_clipped(csa_clipped)
    );

    real trace[STEPS];
    real expected_peak;
    real expected_peaking;
    real peak;
    real peaking;
    real curvature;
    real shift;
    int  top;
    bit  good;

    initial begin
        // Closed form
        // The parameters make the chain a CR-RC^4 shaper with every time constant
        // equal to TAU: the feedback integrator is the CR, and the RC poles are
        // shaper1, the biquad at Q = 0.5 (two poles at f0 = 1/(2 pi TAU)) and the
        // first driver pole. The pole-zero network has equal time constants, so it
        // passes the signal through. A charge Q at time zero then gives
        //     out_diff - baseline = 2 G Q (t/TAU)^4 exp(-t/TAU) / 4!
        // which peaks at exactly 4 TAU with 2 G Q 4^4 exp(-4) / 4!. The peaking time
        // is taken from the hit to the peak.
        expected_peak    = 2.0 * GAIN * CHARGE * 256.0 * $exp(-4.0) / 24.0;
        expected_peaking = 4.0 * TAU;

        repeat (2) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
        end
        rst_n = 1'b1;

        // Run
        for (int step = 0; step < STEPS; step++) begin
            charge_c = (step == HIT_STEP) ? CHARGE : 0.0;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            trace[step] = out_diff - BASELINE;
        end

        // Peak, refined by the parabola through its neighbours
        top = HIT_STEP;
        for (int step = HIT_STEP; step < STEPS - 1; step++)
            if (trace[step] > trace[top])
                top = step;
        curvature = trace[top - 1] - 2.0 * trace[top] + trace[top + 1];
        shift = (curvature < 0.0) ? 0.5 * (trace[top - 1] - trace[top + 1]) / curvature : 0.0;
        peak = trace[top] - 0.25 * (trace[top - 1] - trace[top + 1]) * shift;
        peaking = (top + shift - HIT_STEP) * DT;

        good = $abs(peak / expected_peak - 1.0) <= PEAK_TOLERANCE
               && $abs(peaking / expected_peaking - 1.0) <= PEAKING_TOLERANCE;
        $display("peak %.6f V, expected %.6f V (%.3f %%)", peak, expected_peak,
                 100.0 * (peak / expected_peak - 1.0));
        $display("peaking time from the hit %.3f ns, expected %.3f ns (%.3f %%)", peaking * 1e9,
                 expected_peaking * 1e9, 100.0 * (peaking / expected_peaking - 1.0));
        if (!good) begin
            $display("FAIL");
            $fatal(1, "tb_channel_model: peak or peaking time outside %.1f %% and %.1f %%",
                   100.0 * PEAK_TOLERANCE, 100.0 * PEAKING_TOLERANCE);
        end
        $display("PASS");
        $finish;
    end
endmodule
