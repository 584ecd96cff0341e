# Sign-off table of the channel configuration

Written by `signoff run signoff/channel.toml` (its spec/table.md), from commit 9e31a76 on 2026-12-22, on the schematic of every block. Copied here unchanged below this paragraph; the run's logs are not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC, range A, 18.5 pF, .noise estimate | at most 800 | 1084.3 | e | fast_hot temp=85 | 931.07 | 1084.3 | missed on the schematic |
| ENC, range B, 40 pF, .noise estimate | at most 1300 | 1863.3 | e | slow_cold temp=85 | 1655.4 | 1863.3 | missed on the schematic |
| peaking time, range A, untrimmed | at least 128, at most 192 | 187.75 | ns | slow_cold | 133.81 | 187.75 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 244.47 | ns | fast_hot | 244.47 | 355.22 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.81738 | % | fast_hot | 0.45742 | 0.81738 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.80904 | % | fast_hot | 0.65918 | 0.80904 | met on the schematic |
| undershoot, range A, over the mismatch run | at most 2 | 0.64258 | % | tt sample 11 | 0.49248 | 0.64258 | met on the schematic |
| undershoot, range B, over the mismatch run | at most 2 | 0.7724 | % | tt sample 18 | 0.59322 | 0.7724 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.25647 | % | fast_hot | 0.074493 | 0.25647 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.19779 | % | slow_cold | 0.01858 | 0.19779 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.1139 | mV/fC | slow_cold | 9.1139 | 10.601 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.7551 | mV/fC | slow_cold | 1.7551 | 2.1638 | missed on the schematic (stretch) |
| differential baseline from its nominal, untrimmed, over the mismatch run | at least -20, at most 20 | -41.583 | mV | tt pol=0 sample 3 | -41.583 | 7.6418 | missed on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 64.659 | deg | slow_cold cdet=0 range=1 | 64.659 | 92.022 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 81.331 | deg | fast_hot | 81.331 | 82.958 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 103.04 | deg | fast_hot | 103.04 | 109.15 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 49.12 | deg | tt | 49.12 | 51.103 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| correct pulses in range A (negative) and range B (positive) | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| supply power, idle, from a transient | at most 4 | 3.3548 | mW | tt | 3.3548 | 3.3548 | met on the schematic |
| real-number model against transistors, peak amplitude | at most 3 |  | % |  |  |  | not measured |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.72596 | % | tt | 0.72596 | 0.72596 | met on the schematic |
