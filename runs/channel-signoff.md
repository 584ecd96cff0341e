# Sign-off table of the channel configuration

Written by `signoff run signoff/channel.toml` (its spec/table.md), from commit a65cc85 on 2026-12-23, in the work tree with the venv's python on PATH (not a clean clone), with csa_core simulated from its extraction (parallel fingers merged by tools/merge_fingers.py as one finger's width with m) and every other block from its schematic. The table is copied unchanged below this paragraph; the sign-off prints "on the schematic" for every row because the other blocks are not drawn. The model_agreement row compares the real-number model, fitted by the model bench in the same run, with the transistors. The run's logs are not kept. The run ended SIGNOFF FAIL only because four pending rows no longer failed (nonlinearity_a, nonlinearity_b, model_agreement and the planted fault driver_tail_units, now caught); they were removed from signoff/pending in the next commit, which changes no file in ip/ or layout/. enc_a, enc_b and supply_rejection are missed and open in signoff/pending, as is the planted fault pol_decode, whose circuit has no operating point.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, range A, 18.5 pF, .noise estimate | at most 800 | 1025.5 | e | fast_hot_low temp=85 | 860.62 | 1025.5 | missed on the schematic |
| ENC, range B, 40 pF, .noise estimate | at most 1300 | 1647.7 | e | fast_hot_low temp=85 | 1429.1 | 1647.7 | missed on the schematic |
| peaking time, range A, untrimmed | at least 128, at most 192 | 190.4 | ns | slow_cold | 136.43 | 190.4 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 243.03 | ns | fast_hot | 243.03 | 350.66 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.97628 | % | fast_hot_low | 0.52811 | 0.97628 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.93126 | % | fast_hot_low | 0.6337 | 0.93126 | met on the schematic |
| undershoot, range A, over the mismatch run | at most 2 | 0.71964 | % | tt sample 14 | 0.59952 | 0.71964 | met on the schematic |
| undershoot, range B, over the mismatch run | at most 2 | 0.78583 | % | tt sample 14 | 0.62482 | 0.78583 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.87113 | % | fast_hot_low | 0.16361 | 0.87113 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.25857 | % | fast_hot_low | 0.024635 | 0.25857 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 8.9989 | mV/fC | slow_cold | 8.9989 | 10.892 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 2.1856 | mV/fC | fast_hot | 1.8155 | 2.1856 | met on the schematic (stretch) |
| differential baseline from its nominal, untrimmed, over the mismatch run | at least -20, at most 20 | -13.097 | mV | tt pol=1 sample 14 | -13.097 | 9.4853 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 61.88 | deg | slow_cold cdet=0 range=1 | 61.88 | 94.307 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 57.874 | deg | fast_hot_low | 57.874 | 62.36 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 105.38 | deg | fast_hot_low | 105.38 | 107.38 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.812 | deg | fast_hot_low | 51.812 | 55.94 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| supply power, idle, from a transient, every mode | at most 4 | 3.9187 | mW | tt pol=1 range=0 | 3.8768 | 3.9187 | met on the schematic |
| real-number model against transistors, peak amplitude | at most 3 | 1.3155 | % | fast_hot_low | 0.33975 | 1.3155 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.81563 | % | tt | 0.81563 | 0.81563 | met on the schematic |
| full-scale pulses inside the SAR window, both ranges with either polarity | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| pole-zero copy reference against the CSA reference, worst of the four modes | at least -5, at most 5 | -3.1475 | mV | fast_hot | -3.1475 | -1.1119 | met on the schematic |
| supply current of shaper1, biquad and driver together, idle | at least 0.75, at most 0.85 | 0.83498 | mA | tt | 0.83498 | 0.83498 | met on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 54.877 | mV | fast_hot_low pol=1 | 54.877 | 71.58 | met on the schematic |
| differential output per volt of supply, 1 kHz and 1 MHz, both ranges | at most 0.1 | 0.90906 | V/V | slow_cold | 0.57228 | 0.90906 | missed on the schematic |
| ENC, range A, no worse than the last sign-off plus 1 % | at most 1036.2 | 1025.5 | e | fast_hot_low temp=85 | 860.62 | 1025.5 | met on the schematic |
| ENC, range B, no worse than the last sign-off plus 1 % | at most 1689.3 | 1647.7 | e | fast_hot_low temp=85 | 1429.1 | 1647.7 | met on the schematic |
| enc_a bench, first transient point against its operating point | at most 1 | 0.00048263 | mV | fast_hot_low temp=85 | 0.00023742 | 0.00048263 | met on the schematic |
| enc_b bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt temp=27 | 0.00021953 | 0.00049466 | met on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00048263 | mV | fast_hot_low | 0.00042974 | 0.00048263 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt | 0.00033372 | 0.00049466 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00048263 | mV | fast_hot_low | 0.00042974 | 0.00048263 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt | 0.00033372 | 0.00049466 | met on the schematic |
| function bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt | 0.00044945 | 0.00049466 | met on the schematic |
| window bench, first transient point against its operating point | at most 1 | 0.00049512 | mV | fast_hot | 0.00046164 | 0.00049512 | met on the schematic |
| power bench, first transient point against its operating point | at most 1 | 0.00049512 | mV | fast_hot pol=0 range=1 | 0.00028286 | 0.00049512 | met on the schematic |
| baseline bench, first transient point against its operating point | at most 1 | 0.00049512 | mV | fast_hot pol=0 | 0.00038431 | 0.00049512 | met on the schematic |
| delay bench, first transient point against its operating point | at most 1 | 0.00048499 | mV | tt | 0.00043035 | 0.00048499 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt | 0.00033372 | 0.00049466 | met on the schematic |
| sar_sampling bench, first transient point against its operating point | at most 1 | 0.00046466 | mV | fast_hot_low | 0.00039474 | 0.00046466 | met on the schematic |
| supply bench, first transient point against its operating point | at most 1 | 0.00049466 | mV | tt | 0.00044945 | 0.00049466 | met on the schematic |
