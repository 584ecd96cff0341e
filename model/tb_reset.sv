// ==============================================================================
// tb_reset.sv -- reset and start of the channel model
// ==============================================================================
module tb_reset;
    localparam real DT       = 0.25e-9;
    localparam real BASELINE = -0.5045;
    localparam int  RESET_STEPS = 20;
    localparam int  RUN_STEPS   = 2000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  charge_c = 0.0;
    real  out_diff;
    real  csa_out;
    logic csa_clipped;
    int   failures = 0;

    channel_model model (
        .clk(clk), .rst_n(rst_n), .dt_s(DT), .charge_c(charge_c), .noise_on(1'b1), .seed(64'd7),
        .baseline_v(BASELINE), .csa_gain_v_per_c(-2.02e12), .csa_tau_feedback_s(1.488e-6),
        .csa_tau_rise_s(18.2e-9), .csa_clip_low_v(-0.337), .csa_clip_high_v(0.467),
        .pz_tau_zero_s(1.53e-6), .pz_tau_pole_s(62.3e-9), .shaper1_gain(0.136), .shaper1_tau_s(9.6e-9),
        .biquad_gain(2.33), .biquad_f0_hz(7.29e6), .biquad_q(0.511), .biquad_tau_s(4.8e-9),
        .driver_gain(2.014), .driver_tau_s(52.7e-9), .driver_tau2_s(14.9e-9),
        .noise_parallel_a_rthz(1e-14), .noise_series_v_rthz(2e-8),
        .out_diff(out_diff), .csa_out(csa_out), .csa_clipped(csa_clipped)
    );

    function automatic void check(input string when, input bit in_reset);
        if ($isunknown(csa_clipped)) begin
            $display("%s: csa_clipped is unknown", when);
            failures++;
        end
        if (out_diff != out_diff || csa_out != csa_out) begin
            $display("%s: an output is NaN (out_diff %g, csa_out %g)", when, out_diff, csa_out);
            failures++;
        end
        if (in_reset && (out_diff != BASELINE || csa_out != 0.0 || csa_clipped !== 1'b0)) begin
            $display("%s: in reset out_diff is %g, csa_out %g, csa_clipped %b", when, out_diff, csa_out,
                     csa_clipped);
            failures++;
        end
    endfunction

    initial begin
        #1 check("before the first step", 0);

        // Reset held with charge at the input
        // Full-scale charge every step would clip the CSA at once, so a missing
        // reset shows at every output.
        charge_c = -100e-15;
        for (int step = 0; step < RESET_STEPS; step++) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            check($sformatf("reset step %0d", step), 1);
        end
        charge_c = 0.0;

        // Release, then one full-scale hit
        rst_n = 1'b1;
        #1 check("at reset release", 0);
        for (int step = 0; step < RUN_STEPS; step++) begin
            charge_c = (step == 100) ? -100e-15 : 0.0;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            check($sformatf("step %0d after release", step), 0);
            if (failures > 10)
                break;
        end

        if (failures != 0) begin
            $display("FAIL");
            $fatal(1, "tb_reset: %0d failed checks", failures);
        end
        $display("PASS");
        $finish;
    end
endmodule
