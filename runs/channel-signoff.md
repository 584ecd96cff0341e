# Sign-off table of the channel configuration

Written by `signoff run signoff/channel.toml` (its spec/table.md), from commit 99e73b5 on 2026-12-22, with csa_core simulated from its extraction (parallel fingers merged by tools/merge_fingers.py) and every other block from its schematic. The table is copied unchanged below this paragraph; the sign-off prints "on the schematic" for every row because the other blocks are not drawn. The model_agreement row compares the real-number model, fitted by the model bench in the same run, with the transistors. The run's logs are not kept. The run ended SIGNOFF OPEN, with enc_a, enc_b and supply_rejection open in signoff/pending, and both planted faults caught: driver_tail_units by model_agreement (24.6 % to 33.1 %, worst at slow_cold) and pol_decode by function_typical (0 modes at tt).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, range A, 18.5 pF, .noise estimate | at most 800 | 959.34 | e | fast_hot temp=85 | 813.26 | 959.34 | missed on the schematic |
| ENC, range B, 40 pF, .noise estimate | at most 1300 | 1584.8 | e | fast_hot temp=85 | 1401.4 | 1584.8 | missed on the schematic |
| peaking time, range A, untrimmed | at least 128, at most 192 | 132.5 | ns | fast_hot | 132.5 | 184.48 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 243.49 | ns | fast_hot | 243.49 | 352.31 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.90653 | % | fast_hot | 0.52899 | 0.90653 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.80142 | % | fast_hot | 0.66677 | 0.80142 | met on the schematic |
| undershoot, range A, over the mismatch run | at most 2 | 0.74395 | % | tt sample 3 | 0.62327 | 0.74395 | met on the schematic |
| undershoot, range B, over the mismatch run | at most 2 | 0.77604 | % | tt sample 17 | 0.65568 | 0.77604 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.5437 | % | slow_cold | 0.38077 | 0.5437 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.13861 | % | fast_hot | 0.009705 | 0.13861 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.0322 | mV/fC | slow_cold | 9.0322 | 10.925 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.7945 | mV/fC | slow_cold | 1.7945 | 2.1658 | missed on the schematic (stretch) |
| differential baseline from its nominal, untrimmed, over the mismatch run | at least -20, at most 20 | -11.981 | mV | tt pol=1 sample 6 | -11.981 | 9.6639 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 59.398 | deg | slow_cold cdet=0 range=1 | 59.398 | 94.747 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.959 | deg | fast_hot | 59.959 | 63.031 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.33 | deg | fast_hot | 106.33 | 108.15 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 54.025 | deg | tt | 54.025 | 55.899 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| supply power, idle, from a transient | at most 4 | 3.9921 | mW | tt | 3.9921 | 3.9921 | met on the schematic |
| real-number model against transistors, peak amplitude | at most 3 | 1.4399 | % | slow_cold | 0.68399 | 1.4399 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.78099 | % | tt | 0.78099 | 0.78099 | met on the schematic |
| full-scale pulses inside the SAR window, both ranges with either polarity | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| pole-zero copy reference against the CSA reference, worst of the four modes | at least -5, at most 5 | -2.9091 | mV | fast_hot | -2.9091 | -1.073 | met on the schematic |
| supply current of shaper1, biquad and driver together, idle | at least 0.75, at most 0.85 | 0.84171 | mA | tt | 0.84171 | 0.84171 | met on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 55.192 | mV | slow_cold pol=0 | 55.192 | 81.113 | met on the schematic |
| differential output per volt of supply, 1 kHz and 1 MHz, both ranges | at most 0.1 | 0.72296 | V/V | slow_cold | 0.58139 | 0.72296 | missed on the schematic |
