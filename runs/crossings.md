# Block benches at the corner crossings

Written by `make crossings` (tools/crossings.py) on commit c37313c, with the CSA core extracted as in the channel configuration and every other block from its schematic. This file is generated. Each table is the one that `signoff sim` left for one crossing, copied unchanged. These runs are outside CI and gate nothing; a missed row here is listed in signoff/pending.

| crossing | process | vdd (V) | temp (C) | passives | what it tries |
|---|---|---|---|---|---|
| ss_wcs_hot | ss | 1.14 | 85 | wcs | slow devices, slow passives, hot |
| ff_bcs_cold | ff | 1.32 | -20 | bcs | fast devices, fast passives, cold |
| ff_low_hot | ff | 1.14 | 85 | bcs | fast devices at the lowest supply, hot |
| ss_bcs_cold | ss | 1.14 | -20 | bcs | slow devices with fast passives |
| ff_wcs_hot | ff | 1.32 | 85 | wcs | fast devices with slow passives |

## ss_wcs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 193.52 | ns | ss_wcs_hot | 193.52 | 193.52 | missed on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 363.1 | ns | ss_wcs_hot | 363.1 | 363.1 | missed on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.54464 | % | ss_wcs_hot | 0.54464 | 0.54464 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.81734 | % | ss_wcs_hot | 0.81734 | 0.81734 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 1.3693 | % | ss_wcs_hot | 1.3693 | 1.3693 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.1025 | % | ss_wcs_hot | 0.1025 | 0.1025 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 8.3743 | mV/fC | ss_wcs_hot | 8.3743 | 8.3743 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.732 | mV/fC | ss_wcs_hot | 1.732 | 1.732 | missed on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 61.808 | deg | ss_wcs_hot cdet=0 range=1 | 61.808 | 94.912 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 60.81 | deg | ss_wcs_hot | 60.81 | 60.81 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 109.31 | deg | ss_wcs_hot | 109.31 | 109.31 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 55.735 | deg | ss_wcs_hot | 55.735 | 55.735 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ss_wcs_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 13.282 | % | ss_wcs_hot | 13.282 | 13.282 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 42.594 | mV | ss_wcs_hot pol=1 | 42.594 | 43.241 | missed on the schematic |

## ff_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 124.47 | ns | ff_bcs_cold | 124.47 | 124.47 | missed on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 232.87 | ns | ff_bcs_cold | 232.87 | 232.87 | missed on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.661 | % | ff_bcs_cold | 0.661 | 0.661 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.62333 | % | ff_bcs_cold | 0.62333 | 0.62333 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.49503 | % | ff_bcs_cold | 0.49503 | 0.49503 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.022102 | % | ff_bcs_cold | 0.022102 | 0.022102 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 11.638 | mV/fC | ff_bcs_cold | 11.638 | 11.638 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 2.2659 | mV/fC | ff_bcs_cold | 2.2659 | 2.2659 | missed on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 58.08 | deg | ff_bcs_cold cdet=0 range=1 | 58.08 | 92.203 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 62.42 | deg | ff_bcs_cold | 62.42 | 62.42 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.22 | deg | ff_bcs_cold | 106.22 | 106.22 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.53 | deg | ff_bcs_cold | 51.53 | 51.53 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_bcs_cold | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.64906 | % | ff_bcs_cold | 0.64906 | 0.64906 | met on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 69.704 | mV | ff_bcs_cold pol=1 | 69.704 | 93.202 | met on the schematic |

## ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 138.73 | ns | ff_low_hot | 138.73 | 138.73 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 254.2 | ns | ff_low_hot | 254.2 | 254.2 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.7945 | % | ff_low_hot | 0.7945 | 0.7945 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 1.0247 | % | ff_low_hot | 1.0247 | 1.0247 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 2.5199 | % | ff_low_hot | 2.5199 | 2.5199 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 6.0497 | % | ff_low_hot | 6.0497 | 6.0497 | missed on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.9263 | mV/fC | ff_low_hot | 9.9263 | 9.9263 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.8556 | mV/fC | ff_low_hot | 1.8556 | 1.8556 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 63.243 | deg | ff_low_hot cdet=0 range=1 | 63.243 | 95.847 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.002 | deg | ff_low_hot | 59.002 | 59.002 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.02 | deg | ff_low_hot | 106.02 | 106.02 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.86 | deg | ff_low_hot | 51.86 | 51.86 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_low_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 15.122 | % | ff_low_hot | 15.122 | 15.122 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 51.315 | mV | ff_low_hot pol=1 | 51.315 | 52.617 | met on the schematic |

## ss_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 133.75 | ns | ss_bcs_cold | 133.75 | 133.75 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 245.12 | ns | ss_bcs_cold | 245.12 | 245.12 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.79416 | % | ss_bcs_cold | 0.79416 | 0.79416 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.88794 | % | ss_bcs_cold | 0.88794 | 0.88794 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 1.169 | % | ss_bcs_cold | 1.169 | 1.169 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.072109 | % | ss_bcs_cold | 0.072109 | 0.072109 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 10.608 | mV/fC | ss_bcs_cold | 10.608 | 10.608 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 2.1328 | mV/fC | ss_bcs_cold | 2.1328 | 2.1328 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 58.518 | deg | ss_bcs_cold cdet=0 range=1 | 58.518 | 92.049 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.632 | deg | ss_bcs_cold | 59.632 | 59.632 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 103.07 | deg | ss_bcs_cold | 103.07 | 103.07 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 49.504 | deg | ss_bcs_cold | 49.504 | 49.504 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ss_bcs_cold | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 1.0818 | % | ss_bcs_cold | 1.0818 | 1.0818 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 49.645 | mV | ss_bcs_cold pol=1 | 49.645 | 51.319 | missed on the schematic |

## ff_wcs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 183.38 | ns | ff_wcs_hot | 183.38 | 183.38 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 348.2 | ns | ff_wcs_hot | 348.2 | 348.2 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.59658 | % | ff_wcs_hot | 0.59658 | 0.59658 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.6217 | % | ff_wcs_hot | 0.6217 | 0.6217 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.19665 | % | ff_wcs_hot | 0.19665 | 0.19665 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.018955 | % | ff_wcs_hot | 0.018955 | 0.018955 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.3148 | mV/fC | ff_wcs_hot | 9.3148 | 9.3148 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.8244 | mV/fC | ff_wcs_hot | 1.8244 | 1.8244 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 61.084 | deg | ff_wcs_hot cdet=0 range=1 | 61.084 | 94.318 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 64.683 | deg | ff_wcs_hot | 64.683 | 64.683 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 111.72 | deg | ff_wcs_hot | 111.72 | 111.72 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 58.528 | deg | ff_wcs_hot | 58.528 | 58.528 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_wcs_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 2.3359 | % | ff_wcs_hot | 2.3359 | 2.3359 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 56.373 | mV | ff_wcs_hot pol=0 | 56.373 | 83.896 | met on the schematic |
