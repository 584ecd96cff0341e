// ==============================================================================
// channel_model.sv -- real-number model of the channel
// ==============================================================================

// ------------------------------------------------------------------------------
// Gaussian white noise
// ------------------------------------------------------------------------------
// xorshift64* seeded through splitmix64, with Box-Muller. STREAM picks an
// independent sequence for each instance from one seed. Each pair of uniforms
// gives the cosine sample of one step and the sine sample of the next, which
// halves the 64-bit multiplies, the slowest part of an Icarus run. The sample
// is held for one step and is zero while disabled.
module white_noise #(
    parameter logic [63:0] STREAM = 64'd1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] seed,
    input  logic        enable,
    output real         sample
);
    localparam logic [63:0] GAMMA = 64'h9E37_79B9_7F4A_7C15;
    localparam logic [63:0] MULTIPLIER = 64'h2545_F491_4F6C_DD1D;
    localparam real         TWO_PI = 6.283185307179586;
    localparam real         UNIT = 1.0 / 9007199254740992.0;

    logic [63:0] state;
    logic [63:0] first;
    logic [63:0] second;
    logic        spare_ready;
    real         spare;
    real         radius;
    real         angle;

    function automatic logic [63:0] splitmix(input logic [63:0] value);
        logic [63:0] z;
        z = value + GAMMA;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    function automatic logic [63:0] xorshift(input logic [63:0] value);
        logic [63:0] x;
        x = value;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        return x ^ (x >> 27);
    endfunction

    always @(posedge clk) begin
        if (!rst_n) begin
            state       <= splitmix(seed ^ splitmix(STREAM)) | 64'd1;
            spare_ready <= 1'b0;
            sample      <= 0.0;
        end else if (!enable) begin
            sample <= 0.0;
        end else if (spare_ready) begin
            spare_ready <= 1'b0;
            sample      <= spare;
        end else begin
            first  = xorshift(state);
            second = xorshift(first);
            // (0, 1] for the logarithm, [0, 1) for the angle
            radius = $sqrt(-2.0 * $ln((real'((first * MULTIPLIER) >> 11) + 1.0) * UNIT));
            angle  = TWO_PI * real'((second * MULTIPLIER) >> 11) * UNIT;
            state       <= second;
            spare_ready <= 1'b1;
            spare       <= radius * $sin(angle);
            sample      <= radius * $cos(angle);
        end
    end
endmodule

// ------------------------------------------------------------------------------
// First-order pole
// ------------------------------------------------------------------------------
// gain/(1 + s*tau), step-invariant. A tau of zero passes gain*x through.
module pole (
    input  logic step_in,
    input  logic rst_n,
    input  real  dt_s,
    input  real  tau_s,
    input  real  gain,
    input  real  x,
    output real  y,
    output logic step_out
);
    real alpha;

    always @* alpha = (tau_s > 0.0) ? 1.0 - $exp(-dt_s / tau_s) : 1.0;

    always @(step_in) begin
        if (step_in)
            y = rst_n ? y + alpha * (gain * x - y) : 0.0;
        step_out = step_in;
    end
endmodule

// ------------------------------------------------------------------------------
// Charge-sensitive amplifier
// ------------------------------------------------------------------------------
// The feedback integrator state is relative to the CSA's idle level. Charge
// that would take it past a clip level is lost.
module csa (
    input  logic        step_in,
    input  logic        rst_n,
    input  real         dt_s,
    input  real         charge_c,
    input  real         gain_v_per_c,
    input  real         tau_feedback_s,
    input  real         tau_rise_s,
    input  real         clip_low_v,
    input  real         clip_high_v,
    input  real         noise_parallel_a_rthz,
    input  real         noise_series_v_rthz,
    input  logic        noise_on,
    input  logic [63:0] seed,
    output real         state_v,
    output real         csa_out,
    output logic        clipped,
    output logic        step_out
);
    real  decay;
    real  parallel_c;
    real  series_v;
    real  unclipped;
    real  parallel_unit;
    real  series_unit;
    real  rise;
    logic integrator_step;
    logic rise_step;

    // The noise samples change in the non-blocking region, so every step reads
    // the samples drawn at the step before, whatever the process order.
    white_noise #(.STREAM(64'd1)) parallel_noise (
        .clk(step_in), .rst_n(rst_n), .seed(seed), .enable(noise_on), .sample(parallel_unit)
    );
    white_noise #(.STREAM(64'd2)) series_noise (
        .clk(step_in), .rst_n(rst_n), .seed(seed), .enable(noise_on), .sample(series_unit)
    );

    // Noise per step
    // White up to the step's Nyquist rate 1/(2 dt): the current has variance
    // density^2/(2 dt) and is integrated over dt as charge.
    always @* begin
        decay      = $exp(-dt_s / tau_feedback_s);
        parallel_c = noise_parallel_a_rthz * $sqrt(dt_s / 2.0);
        series_v   = noise_series_v_rthz / $sqrt(2.0 * dt_s);
    end

    // Feedback integrator and clip
    always @(step_in) begin
        if (step_in) begin
            unclipped = state_v * decay + gain_v_per_c * (charge_c + parallel_c * parallel_unit);
            if (!rst_n)
                state_v = 0.0;
            else if (unclipped >= clip_high_v)
                state_v = clip_high_v;
            else if (unclipped <= clip_low_v)
                state_v = clip_low_v;
            else
                state_v = unclipped;
        end
        integrator_step = step_in;
    end

    assign clipped = rst_n && (state_v == clip_high_v || state_v == clip_low_v);

    // Rise pole and series noise
    pole rise_pole (
        .step_in(integrator_step), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau_rise_s), .gain(1.0),
        .x(state_v), .y(rise), .step_out(rise_step)
    );

    always @(rise_step) begin
        if (rise_step)
            csa_out = rst_n ? rise + series_v * series_unit : 0.0;
        step_out = rise_step;
    end
endmodule

// ------------------------------------------------------------------------------
// Pole-zero network
// ------------------------------------------------------------------------------
// (1 + s*tau_zero)/(1 + s*tau_pole) as the ratio tau_zero/tau_pole plus a
// first-order pole on the rest. A tau_pole of zero passes x through.
module pole_zero (
    input  logic step_in,
    input  logic rst_n,
    input  real  dt_s,
    input  real  tau_zero_s,
    input  real  tau_pole_s,
    input  real  x,
    output real  y,
    output logic step_out
);
    real  ratio;
    real  low;
    logic low_step;

    always @* ratio = (tau_pole_s > 0.0) ? tau_zero_s / tau_pole_s : 1.0;

    pole low_pass (
        .step_in(step_in), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau_pole_s), .gain(1.0 - ratio),
        .x(x), .y(low), .step_out(low_step)
    );

    always @(low_step) begin
        if (low_step)
            y = rst_n ? ratio * x + low : 0.0;
        step_out = low_step;
    end
endmodule

// ------------------------------------------------------------------------------
// First shaper
// ------------------------------------------------------------------------------
module shaper1 (
    input  logic step_in,
    input  logic rst_n,
    input  real  dt_s,
    input  real  gain,
    input  real  tau_s,
    input  real  x,
    output real  y,
    output logic step_out
);
    pole shaper_pole (
        .step_in(step_in), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau_s), .gain(gain),
        .x(x), .y(y), .step_out(step_out)
    );
endmodule

// ------------------------------------------------------------------------------
// Bridged-T biquad
// ------------------------------------------------------------------------------
// gain/(1 + s/(w0 Q) + s^2/w0^2), bilinear transform prewarped at f0, in
// transposed direct form II, then the first-order pole tau.
module biquad (
    input  logic step_in,
    input  logic rst_n,
    input  real  dt_s,
    input  real  gain,
    input  real  f0_hz,
    input  real  q,
    input  real  tau_s,
    input  real  x,
    output real  y,
    output logic step_out
);
    localparam real PI = 3.141592653589793;

    real  k;
    real  a0;
    real  b0;
    real  b1;
    real  b2;
    real  a1;
    real  a2;
    real  second_order;
    real  state_first;
    real  state_second;
    logic second_order_step;

    // Coefficients
    always @* begin
        k  = 1.0 / $tan(PI * f0_hz * dt_s);
        a0 = 1.0 + k / q + k * k;
        b0 = gain / a0;
        b1 = 2.0 * gain / a0;
        b2 = gain / a0;
        a1 = (2.0 - 2.0 * k * k) / a0;
        a2 = (1.0 - k / q + k * k) / a0;
    end

    always @(step_in) begin
        if (step_in) begin
            if (!rst_n) begin
                second_order = 0.0;
                state_first  = 0.0;
                state_second = 0.0;
            end else begin
                second_order = b0 * x + state_first;
                state_first  = b1 * x - a1 * second_order + state_second;
                state_second = b2 * x - a2 * second_order;
            end
        end
        second_order_step = step_in;
    end

    pole third_pole (
        .step_in(second_order_step), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau_s), .gain(1.0),
        .x(second_order), .y(y), .step_out(step_out)
    );
endmodule

// ------------------------------------------------------------------------------
// ADC driver
// ------------------------------------------------------------------------------
module driver (
    input  logic step_in,
    input  logic rst_n,
    input  real  dt_s,
    input  real  gain,
    input  real  tau_s,
    input  real  tau2_s,
    input  real  baseline_v,
    input  real  x,
    output real  y,
    output logic step_out
);
    real  first;
    real  second;
    logic first_step;

    pole first_pole (
        .step_in(step_in), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau_s), .gain(gain),
        .x(x), .y(first), .step_out(first_step)
    );
    pole second_pole (
        .step_in(first_step), .rst_n(rst_n), .dt_s(dt_s), .tau_s(tau2_s), .gain(1.0),
        .x(first), .y(second), .step_out(step_out)
    );

    always @* y = second + baseline_v;
endmodule

// ------------------------------------------------------------------------------
// Channel
// ------------------------------------------------------------------------------
// Each rising edge of clk is one step of dt_s. The step runs through the
// blocks in signal order, each block handing a step strobe to the next, so
// every block computes once a step from its input's new value. As a
// combinational chain, Icarus re-evaluated each stage for every change
// upstream and a run took 1.5 times as long. Inputs are set before the edge
// and outputs read after it.
module channel_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         dt_s,
    input  real         charge_c,
    input  logic        noise_on,
    input  logic [63:0] seed,

    input  real         baseline_v,
    input  real         csa_gain_v_per_c,
    input  real         csa_tau_feedback_s,
    input  real         csa_tau_rise_s,
    input  real         csa_clip_low_v,
    input  real         csa_clip_high_v,
    input  real         pz_tau_zero_s,
    input  real         pz_tau_pole_s,
    input  real         shaper1_gain,
    input  real         shaper1_tau_s,
    input  real         biquad_gain,
    input  real         biquad_f0_hz,
    input  real         biquad_q,
    input  real         biquad_tau_s,
    input  real         driver_gain,
    input  real         driver_tau_s,
    input  real         driver_tau2_s,
    input  real         noise_parallel_a_rthz,
    input  real         noise_series_v_rthz,

    output real         out_diff,
    output real         csa_out,
    output logic        csa_clipped
);
    real  csa_state;
    real  pz_out;
    real  shaper1_out;
    real  biquad_out;
    logic csa_step;
    logic pz_step;
    logic shaper1_step;
    logic biquad_step;
    logic driver_step;

    csa csa (
        .step_in(clk), .rst_n(rst_n), .dt_s(dt_s), .charge_c(charge_c),
        .gain_v_per_c(csa_gain_v_per_c), .tau_feedback_s(csa_tau_feedback_s), .tau_rise_s(csa_tau_rise_s),
        .clip_low_v(csa_clip_low_v), .clip_high_v(csa_clip_high_v),
        .noise_parallel_a_rthz(noise_parallel_a_rthz), .noise_series_v_rthz(noise_series_v_rthz),
        .noise_on(noise_on), .seed(seed),
        .state_v(csa_state), .csa_out(csa_out), .clipped(csa_clipped), .step_out(csa_step)
    );

    pole_zero pole_zero (
        .step_in(csa_step), .rst_n(rst_n), .dt_s(dt_s), .tau_zero_s(pz_tau_zero_s),
        .tau_pole_s(pz_tau_pole_s), .x(csa_out), .y(pz_out), .step_out(pz_step)
    );

    shaper1 shaper1 (
        .step_in(pz_step), .rst_n(rst_n), .dt_s(dt_s), .gain(shaper1_gain), .tau_s(shaper1_tau_s),
        .x(pz_out), .y(shaper1_out), .step_out(shaper1_step)
    );

    biquad biquad (
        .step_in(shaper1_step), .rst_n(rst_n), .dt_s(dt_s), .gain(biquad_gain), .f0_hz(biquad_f0_hz),
        .q(biquad_q), .tau_s(biquad_tau_s), .x(shaper1_out), .y(biquad_out), .step_out(biquad_step)
    );

    driver driver (
        .step_in(biquad_step), .rst_n(rst_n), .dt_s(dt_s), .gain(driver_gain), .tau_s(driver_tau_s),
        .tau2_s(driver_tau2_s), .baseline_v(baseline_v), .x(biquad_out), .y(out_diff),
        .step_out(driver_step)
    );
endmodule
