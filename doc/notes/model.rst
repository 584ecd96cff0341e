Real-number model of the channel
================================

1 Design
--------

The real-number model (``model/channel_model.sv``) describes the channel as
the transfer functions of its blocks, one SystemVerilog module a block, on
real-valued signals. It runs under Icarus Verilog 13 with a fixed step dt.
Every gain, pole, zero, clip level and noise density is a real input of the
top module ``channel_model``, so one compiled model serves every parameter
set. The run top (``model/run_top.sv``) reads them as plusargs and the runner
``tools/run_model.py`` writes them from a parameter file. The model bench fits
them to transistor simulations and writes one file a range and corner.

Each rising edge of clk is one step. The blocks compute in signal order, each
handing a step strobe to the next, so each block evaluates once a step from
the new value of its input. Icarus re-evaluates a combinational chain for
every change upstream, and the strobes make a run about 1.5 times faster.

The ports of ``channel_model`` are given below. Every model parameter is a
real input with the name of its parameter-file key.

============== ========= ======= ===================================================
Port           Direction Type    Function
============== ========= ======= ===================================================
clk            input     logic   one step a rising edge
rst_n          input     logic   low: every state zero, out_diff at baseline_v
dt_s           input     real    step in s
charge_c       input     real    charge arriving in this step, C
noise_on       input     logic   1 enables both noise sources
seed           input     64 bit  seed of the noise sequences
out_diff       output    real    differential output outp - outn, V
csa_out        output    real    CSA output relative to its idle level, V
csa_clipped    output    logic   1 while the CSA state sits on a clip level
============== ========= ======= ===================================================

2 Equations
-----------

The blocks and their transfer functions are listed below, in signal order.
The CSA works on charge, every later block on voltage.

============ ========================================================================
Block        Equation
============ ========================================================================
csa          v[n] = clamp(v[n-1] exp(-dt/csa_tau_feedback_s) + csa_gain_v_per_c q[n],
             csa_clip_low_v, csa_clip_high_v), then 1/(1 + s csa_tau_rise_s)
pole_zero    (1 + s pz_tau_zero_s)/(1 + s pz_tau_pole_s)
shaper1      shaper1_gain/(1 + s shaper1_tau_s)
biquad       biquad_gain/(1 + s/(w0 biquad_q) + s^2/w0^2), w0 = 2 pi biquad_f0_hz,
             then 1/(1 + s biquad_tau_s)
driver       driver_gain/((1 + s driver_tau_s)(1 + s driver_tau2_s)) + baseline_v
============ ========================================================================

The charge q[n] of a step is the sum of the hits that fall on it (a hit at
time t lands on step round(t/dt)) and of the parallel-noise charge. The CSA
state v is relative to the CSA's idle level. Charge that would take it past a
clip level is lost, and csa_clipped is high for every step that ends on a clip
level, so pile-up into the clip follows from the CSA's own levels.

Each first-order pole is discretised step-invariant,
y[n] = y[n-1] + (1 - exp(-dt/tau)) (g x[n] - y[n-1]), and a time constant of
zero passes g x through. The pole-zero network is the ratio
pz_tau_zero_s/pz_tau_pole_s plus such a pole on the rest. The biquad is
discretised by the bilinear transform prewarped at f0, in transposed direct
form II.

Each discrete pole leads the continuous response by about half a step, since
it takes its input of a step as held over the step before. At dt = 0.25 ns
the chain leads by about 0.7 ns, and the test-case parameters of range A give
1.0134 V at 159.2 ns against 1.0152 V at 159.9 ns from the continuous
cascade (scipy.signal), and those of range B -1.0044 V at 299.1 ns against
-1.0053 V at 299.8 ns. These come from the model under ``make test``, with
the hand-written test-case parameters, and are no figure of the design.

3 Noise
-------

Both sources are white up to the Nyquist rate of the step, 1/(2 dt), and each
is drawn from its own stream of one seed (xorshift64* seeded through
splitmix64, with Box-Muller), written in SystemVerilog with 64-bit logic so
the sequence does not depend on the simulator. The sizing per step is given
below.

=============================== ================================= =========================
Source                          Per step                          Enters at
=============================== ================================= =========================
parallel, noise_parallel_a_rthz charge i_n sqrt(dt/2) x N(0, 1)   CSA integrator, as charge
series, noise_series_v_rthz     voltage e_n/sqrt(2 dt) x N(0, 1)  CSA output
=============================== ================================= =========================

The parallel current has variance i_n^2/(2 dt) over the step and is
integrated over dt. The CSA state then has the rms value
abs(csa_gain_v_per_c) i_n sqrt(csa_tau_feedback_s/4), which the model meets
within 10 % in ``make test``. The series density is referred to the CSA
output, so the fit must size it there and not at the input.

4 Limits
--------

The model is linear except for the CSA clip. It has no slew, compression or
swing limit in the pole-zero network, the first shaper, the biquad or the
driver, so a pulse that would saturate a later stage is passed on unchanged.
The noise is white, with no 1/f part, and the series source enters after the
CSA rise pole. The supply, the temperature and the mismatch of the two output
sides are not modelled, and every figure holds for the one corner that its
parameter file was fitted at.

5 Runs and records
------------------

``tools/run_model.py`` compiles the model once a work folder, runs it with
the plusargs of a parameter file and returns the time and out_diff arrays. It
stops on a missing key, a value that is not finite, a failed compile or run
and an empty or short output, and ignores keys that are not model
parameters. Two records run outside CI and are kept in ``runs/``.

==================== =============================================================
Target               Record
==================== =============================================================
make linearity-sweep 75 hits 20 us apart in each range from 1/30 to 2.5 times full
                     scale, noise off, dt 0.25 ns: the best line through zero, the
                     nonlinearity to full scale and the first point 1 % off the
                     line, runs/linearity-sweep.md and doc/plots/model_linearity.png
make pileup          Poisson hits at 50 kHz for 10 ms in range B with charges
                     uniform from 5 % to 100 % of full scale, noise on, dt 1 ns,
                     seed 1: the amplitude error at each expected peak against an
                     isolated hit, runs/pileup.md and doc/plots/model_pileup.png
==================== =============================================================

Both take the parameter files that the model bench writes
(``PARAMS_DIR``, ``PARAMS_A`` and ``PARAMS_B``) and stop when one is missing.
On this machine one 3.2 us run at dt 0.25 ns takes 0.2 s in vvp, the
linearity sweep 1.6 min with both ranges in parallel and the pile-up run
4.7 min, about 28 us a step. The pile-up run's step of 1 ns makes the chain
lead by about 3 ns, which shifts the isolated hit and the piled-up hits alike.
