# Sign-off table of the channel configuration

Written by `signoff run signoff/channel.toml` (its spec/table.md), from commit 1ee0629 on 2026-12-22, in a clean clone run by .ci/run with an empty HOME, with csa_core simulated from its extraction (parallel fingers merged by tools/merge_fingers.py as one finger's width with m) and every other block from its schematic. The table is copied unchanged below this paragraph; the sign-off prints "on the schematic" for every row because the other blocks are not drawn. The model_agreement row compares the real-number model, fitted by the model bench in the same run, with the transistors. The run's logs are not kept. The run ended SIGNOFF OPEN, with enc_a, enc_b, nonlinearity_a, nonlinearity_b, model_agreement and supply_rejection open in signoff/pending (the last four missed at fast_hot_low, supply_rejection at every corner), and both planted faults of that commit open in signoff/pending: driver_tail_units, because model_agreement fails at fast_hot_low without it, and pol_decode, whose circuit has no operating point, so the function bench's run stops with an error. The later commits add the planted fault tap_switch_gate and change no file in ip/ or layout/, so every figure below still holds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, range A, 18.5 pF, .noise estimate | at most 800 | 1025.9 | e | fast_hot_low temp=85 | 853.93 | 1025.9 | missed on the schematic |
| ENC, range B, 40 pF, .noise estimate | at most 1300 | 1672.5 | e | fast_hot_low temp=85 | 1430.1 | 1672.5 | missed on the schematic |
| peaking time, range A, untrimmed | at least 128, at most 192 | 188.37 | ns | slow_cold | 136.74 | 188.37 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 245.73 | ns | fast_hot | 245.73 | 354 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.94923 | % | fast_hot | 0.5397 | 0.94923 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 1.0585 | % | fast_hot_low | 0.66948 | 1.0585 | met on the schematic |
| undershoot, range A, over the mismatch run | at most 2 | 0.79696 | % | tt sample 14 | 0.64995 | 0.79696 | met on the schematic |
| undershoot, range B, over the mismatch run | at most 2 | 0.80311 | % | tt sample 11 | 0.64902 | 0.80311 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 2.1063 | % | fast_hot_low | 0.30453 | 2.1063 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 6.4157 | % | fast_hot_low | 0.0084708 | 6.4157 | missed on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 8.9687 | mV/fC | slow_cold | 8.9687 | 10.728 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.7946 | mV/fC | slow_cold | 1.7946 | 2.1644 | missed on the schematic (stretch) |
| differential baseline from its nominal, untrimmed, over the mismatch run | at least -20, at most 20 | 11.614 | mV | tt pol=1 sample 14 | -4.8487 | 11.614 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 61.182 | deg | slow_cold cdet=0 range=1 | 61.182 | 97.559 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.021 | deg | fast_hot_low | 59.021 | 63.032 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.02 | deg | fast_hot_low | 106.02 | 108.15 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.86 | deg | fast_hot_low | 51.86 | 55.899 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| supply power, idle, from a transient, every mode | at most 4 | 3.9341 | mW | tt pol=1 range=0 | 3.9042 | 3.9341 | met on the schematic |
| real-number model against transistors, peak amplitude | at most 3 | 17.039 | % | fast_hot_low | 0.065369 | 17.039 | missed on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.79504 | % | tt | 0.79504 | 0.79504 | met on the schematic |
| full-scale pulses inside the SAR window, both ranges with either polarity | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| pole-zero copy reference against the CSA reference, worst of the four modes | at least -5, at most 5 | -2.9094 | mV | fast_hot | -2.9094 | -1.073 | met on the schematic |
| supply current of shaper1, biquad and driver together, idle | at least 0.75, at most 0.85 | 0.84171 | mA | tt | 0.84171 | 0.84171 | met on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 51.171 | mV | fast_hot_low pol=1 | 51.171 | 79.327 | met on the schematic |
| differential output per volt of supply, 1 kHz and 1 MHz, both ranges | at most 0.1 | 1.0812 | V/V | fast_hot_low | 0.7661 | 1.0812 | missed on the schematic |
| ENC, range A, no worse than the last sign-off plus 1 % | at most 1036.2 | 1025.9 | e | fast_hot_low temp=85 | 853.93 | 1025.9 | met on the schematic |
| ENC, range B, no worse than the last sign-off plus 1 % | at most 1689.3 | 1672.5 | e | fast_hot_low temp=85 | 1430.1 | 1672.5 | met on the schematic |
| enc_a bench, first transient point against its operating point | at most 1 | 0.00047362 | mV | fast_hot_low temp=85 | 0.00027915 | 0.00047362 | met on the schematic |
| enc_b bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low temp=85 | 0.00031848 | 0.0004923 | met on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00047362 | mV | fast_hot_low | 0.0003275 | 0.00047362 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00029324 | 0.0004923 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00047362 | mV | fast_hot_low | 0.0003275 | 0.00047362 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00029324 | 0.0004923 | met on the schematic |
| function bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00039552 | 0.0004923 | met on the schematic |
| window bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00046438 | 0.0004923 | met on the schematic |
| power bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low pol=1 range=1 | 0.00024551 | 0.0004923 | met on the schematic |
| baseline bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low pol=1 | 0.00040507 | 0.0004923 | met on the schematic |
| delay bench, first transient point against its operating point | at most 1 | 0.00048741 | mV | tt | 0.00040015 | 0.00048741 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00029324 | 0.0004923 | met on the schematic |
| sar_sampling bench, first transient point against its operating point | at most 1 | 0.00048991 | mV | fast_hot_low | 0.00039153 | 0.00048991 | met on the schematic |
| supply bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | fast_hot_low | 0.00039552 | 0.0004923 | met on the schematic |
