# Pile-up of the real-number model at 50 kHz

Written by tools/model_sweeps.py on commit 99e73b5 with `tools/model_sweeps.py pileup --params build/model/spec/model/tt/params_b.json --workdir build/model/sweeps --out runs/pileup.md --png doc/plots/model_pileup.png`.
Every figure comes from the real-number model (model/channel_model.sv under Icarus), not from the
schematic or the extracted layout. The parameter set is build/model/spec/model/tt/params_b.json (range B, corner tt).

Hits arrive as a Poisson process of 50 kHz mean rate from 2 us to 10 ms, with times rounded to the model's step.
Their charges are uniform from 5 % to 100 % of full scale (500 fC, sign of the range). Hit times, charges and the model's noise all use seed 1 (numpy default_rng for the hits).
The run has noise on, a step of 1 ns and one step in 2 recorded.

The amplitude of each hit is the output at the hit time plus the isolated peaking time, linearly
interpolated, less the baseline parameter. It is compared with an isolated hit of the same charge,
which is the peak of the model's own single full-scale hit (noise off, same step) scaled by the
charge, exact for a model that is linear below the CSA clip. Errors are in % of the full-scale
amplitude, positive where the output is further from the baseline than the isolated hit's.

The figures of the run are given below.

| figure | value |
|---|---|
| isolated full-scale peak | -0.9848 V at 289.5 ns |
| hits | 514 |
| mean rate seen | 51.40 kHz |
| rms amplitude error | 6.175 % of full scale |
| worst amplitude error | +71.638 % of full scale |
| hits with an error above 1 % of full scale | 5.84 % |
| CSA clip events | 0 |

Parameters (build/model/spec/model/tt/params_b.json):

| key | value |
|---|---|
| mode | b |
| corner | tt |
| charge_full_scale_c | 5e-13 |
| baseline_v | 0.5060062329397294 |
| csa_gain_v_per_c | -400771165848.58655 |
| csa_tau_feedback_s | 2.1587893771412337e-06 |
| csa_tau_rise_s | 2.566774694458143e-08 |
| csa_clip_low_v | -0.4924257773889846 |
| csa_clip_high_v | 0.36322159661101544 |
| pz_tau_zero_s | 2.213590530406939e-06 |
| pz_tau_pole_s | 2.7992937605952816e-07 |
| shaper1_gain | 0.3760995054346649 |
| shaper1_tau_s | 1.1379223832170166e-08 |
| biquad_gain | 1.541352056089492 |
| biquad_f0_hz | 7675437.617074266 |
| biquad_q | 0.8935412713371356 |
| biquad_tau_s | 4.889254077586601e-08 |
| driver_gain | 1.9987457998607754 |
| driver_tau_s | 9.425167543930954e-08 |
| driver_tau2_s | 1.2242540799263275e-08 |
| noise_parallel_a_rthz | 2.6145818663496506e-13 |
| noise_series_v_rthz | 3.4553974579766436e-08 |
