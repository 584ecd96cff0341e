# Pile-up of the real-number model at 50 kHz

Written by tools/model_sweeps.py on commit 649d2d8 with `tools/model_sweeps.py pileup --params build/signoff/channel/spec/model/tt/params_b.json --workdir build/model/sweeps --out runs/pileup.md --png doc/plots/model_pileup.png`.
Every figure comes from the real-number model (model/channel_model.sv under Icarus), not from the
schematic or the extracted layout. The parameter set is build/signoff/channel/spec/model/tt/params_b.json (range B, corner tt).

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
| isolated full-scale peak | -0.9848 V at 291.1 ns |
| hits | 514 |
| mean rate seen | 51.40 kHz |
| rms amplitude error | 6.179 % of full scale |
| worst amplitude error | +71.649 % of full scale |
| hits with an error above 1 % of full scale | 5.84 % |
| CSA clip events | 0 |

Parameters (build/signoff/channel/spec/model/tt/params_b.json):

| key | value |
|---|---|
| mode | b |
| corner | tt |
| charge_full_scale_c | 5e-13 |
| baseline_v | 0.506236812200492 |
| csa_gain_v_per_c | -401524685117.302 |
| csa_tau_feedback_s | 2.1576587886080575e-06 |
| csa_tau_rise_s | 2.7099187266918667e-08 |
| csa_clip_low_v | -0.49348581545198456 |
| csa_clip_high_v | 0.36282585954801544 |
| pz_tau_zero_s | 2.208534053717168e-06 |
| pz_tau_pole_s | 2.793206373182402e-07 |
| shaper1_gain | 0.37648753165363535 |
| shaper1_tau_s | 1.161457898283052e-08 |
| biquad_gain | 1.5395739889263524 |
| biquad_f0_hz | 7540599.3985805055 |
| biquad_q | 0.908406764307207 |
| biquad_tau_s | 4.874491405539957e-08 |
| driver_gain | 1.9990305537204627 |
| driver_tau_s | 9.435958651523495e-08 |
| driver_tau2_s | 1.2197599936533877e-08 |
| noise_parallel_a_rthz | 2.589274240318709e-13 |
| noise_series_v_rthz | 3.527313177828198e-08 |
