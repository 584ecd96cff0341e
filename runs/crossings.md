# Block benches at the corner crossings

Written by `make crossings` (tools/crossings.py) on commit 649d2d8, with the CSA core extracted as in the channel configuration and every other block from its schematic. This file is generated. Each table is the one that `signoff sim` left for one crossing, copied unchanged. These runs are outside CI and gate nothing; a missed row here is listed in signoff/pending.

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
| peaking time, range A, untrimmed | at least 128, at most 192 | 198.1 | ns | ss_wcs_hot | 198.1 | 198.1 | missed on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 365.67 | ns | ss_wcs_hot | 365.67 | 365.67 | missed on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.56631 | % | ss_wcs_hot | 0.56631 | 0.56631 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.8208 | % | ss_wcs_hot | 0.8208 | 0.8208 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 1.1553 | % | ss_wcs_hot | 1.1553 | 1.1553 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.12459 | % | ss_wcs_hot | 0.12459 | 0.12459 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 8.3063 | mV/fC | ss_wcs_hot | 8.3063 | 8.3063 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.7308 | mV/fC | ss_wcs_hot | 1.7308 | 1.7308 | missed on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 64.652 | deg | ss_wcs_hot cdet=0 range=1 | 64.652 | 95 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 60.819 | deg | ss_wcs_hot | 60.819 | 60.819 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 109.31 | deg | ss_wcs_hot | 109.31 | 109.31 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 55.735 | deg | ss_wcs_hot | 55.735 | 55.735 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ss_wcs_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 14.392 | % | ss_wcs_hot | 14.392 | 14.392 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 38.411 | mV | ss_wcs_hot pol=0 | 38.411 | 44.45 | missed on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00043567 | mV | ss_wcs_hot | 0.00043567 | 0.00043567 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.00033224 | mV | ss_wcs_hot | 0.00033224 | 0.00033224 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00043567 | mV | ss_wcs_hot | 0.00043567 | 0.00043567 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.00033224 | mV | ss_wcs_hot | 0.00033224 | 0.00033224 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.00033224 | mV | ss_wcs_hot | 0.00033224 | 0.00033224 | met on the schematic |

## ff_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 128.16 | ns | ff_bcs_cold | 128.16 | 128.16 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 234.41 | ns | ff_bcs_cold | 234.41 | 234.41 | missed on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.68344 | % | ff_bcs_cold | 0.68344 | 0.68344 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.62947 | % | ff_bcs_cold | 0.62947 | 0.62947 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.36007 | % | ff_bcs_cold | 0.36007 | 0.36007 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.023551 | % | ff_bcs_cold | 0.023551 | 0.023551 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 11.51 | mV/fC | ff_bcs_cold | 11.51 | 11.51 | missed on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 2.2662 | mV/fC | ff_bcs_cold | 2.2662 | 2.2662 | missed on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 59.808 | deg | ff_bcs_cold cdet=0 range=1 | 59.808 | 91.54 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 62.43 | deg | ff_bcs_cold | 62.43 | 62.43 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.22 | deg | ff_bcs_cold | 106.22 | 106.22 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.53 | deg | ff_bcs_cold | 51.53 | 51.53 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_bcs_cold | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 0.65966 | % | ff_bcs_cold | 0.65966 | 0.65966 | met on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 64.829 | mV | ff_bcs_cold pol=1 | 64.829 | 98.82 | met on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00040742 | mV | ff_bcs_cold | 0.00040742 | 0.00040742 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.00046322 | mV | ff_bcs_cold | 0.00046322 | 0.00046322 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00040742 | mV | ff_bcs_cold | 0.00040742 | 0.00040742 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.00046322 | mV | ff_bcs_cold | 0.00046322 | 0.00046322 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.00046322 | mV | ff_bcs_cold | 0.00046322 | 0.00046322 | met on the schematic |

## ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 142.67 | ns | ff_low_hot | 142.67 | 142.67 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 256.46 | ns | ff_low_hot | 256.46 | 256.46 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.84359 | % | ff_low_hot | 0.84359 | 0.84359 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 1.0585 | % | ff_low_hot | 1.0585 | 1.0585 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 2.1063 | % | ff_low_hot | 2.1063 | 2.1063 | missed on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 6.4157 | % | ff_low_hot | 6.4157 | 6.4157 | missed on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.7904 | mV/fC | ff_low_hot | 9.7904 | 9.7904 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.834 | mV/fC | ff_low_hot | 1.834 | 1.834 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 66.831 | deg | ff_low_hot cdet=0 range=1 | 66.831 | 97.559 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.021 | deg | ff_low_hot | 59.021 | 59.021 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 106.02 | deg | ff_low_hot | 106.02 | 106.02 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 51.86 | deg | ff_low_hot | 51.86 | 51.86 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_low_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 16.294 | % | ff_low_hot | 16.294 | 16.294 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 51.171 | mV | ff_low_hot pol=1 | 51.171 | 55.793 | met on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00047362 | mV | ff_low_hot | 0.00047362 | 0.00047362 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | ff_low_hot | 0.0004923 | 0.0004923 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00047362 | mV | ff_low_hot | 0.00047362 | 0.00047362 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | ff_low_hot | 0.0004923 | 0.0004923 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.0004923 | mV | ff_low_hot | 0.0004923 | 0.0004923 | met on the schematic |

## ss_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 137.15 | ns | ss_bcs_cold | 137.15 | 137.15 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 246.88 | ns | ss_bcs_cold | 246.88 | 246.88 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.8285 | % | ss_bcs_cold | 0.8285 | 0.8285 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.89601 | % | ss_bcs_cold | 0.89601 | 0.89601 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.92463 | % | ss_bcs_cold | 0.92463 | 0.92463 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.070025 | % | ss_bcs_cold | 0.070025 | 0.070025 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 10.487 | mV/fC | ss_bcs_cold | 10.487 | 10.487 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 2.1327 | mV/fC | ss_bcs_cold | 2.1327 | 2.1327 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 61.33 | deg | ss_bcs_cold cdet=0 range=1 | 61.33 | 91.922 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 59.641 | deg | ss_bcs_cold | 59.641 | 59.641 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 103.07 | deg | ss_bcs_cold | 103.07 | 103.07 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 49.504 | deg | ss_bcs_cold | 49.504 | 49.504 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ss_bcs_cold | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 1.0943 | % | ss_bcs_cold | 1.0943 | 1.0943 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 48.77 | mV | ss_bcs_cold pol=1 | 48.77 | 55.861 | missed on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00042191 | mV | ss_bcs_cold | 0.00042191 | 0.00042191 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.00045977 | mV | ss_bcs_cold | 0.00045977 | 0.00045977 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00042191 | mV | ss_bcs_cold | 0.00042191 | 0.00042191 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.00045977 | mV | ss_bcs_cold | 0.00045977 | 0.00045977 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.00045977 | mV | ss_bcs_cold | 0.00045977 | 0.00045977 | met on the schematic |

## ff_wcs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peaking time, range A, untrimmed | at least 128, at most 192 | 187.95 | ns | ff_wcs_hot | 187.95 | 187.95 | met on the schematic |
| peaking time, range B, untrimmed | at least 240, at most 360 | 350.15 | ns | ff_wcs_hot | 350.15 | 350.15 | met on the schematic |
| undershoot after a full-scale pulse, range A, share of peak | at most 2 | 0.60703 | % | ff_wcs_hot | 0.60703 | 0.60703 | met on the schematic |
| undershoot after a full-scale pulse, range B, share of peak | at most 2 | 0.62411 | % | ff_wcs_hot | 0.62411 | 0.62411 | met on the schematic |
| nonlinearity to 100 fC, ten charge points, share of full scale | at most 1 | 0.14862 | % | ff_wcs_hot | 0.14862 | 0.14862 | met on the schematic |
| nonlinearity to 500 fC, ten charge points, share of full scale | at most 1 | 0.021975 | % | ff_wcs_hot | 0.021975 | 0.021975 | met on the schematic |
| sensitivity, range A, untrimmed | at least 9, at most 11 | 9.212 | mV/fC | ff_wcs_hot | 9.212 | 9.212 | met on the schematic (stretch) |
| sensitivity, range B, untrimmed | at least 1.8, at most 2.2 | 1.8241 | mV/fC | ff_wcs_hot | 1.8241 | 1.8241 | met on the schematic (stretch) |
| CSA loop phase margin, both ranges | at least 55 | 63.182 | deg | ff_wcs_hot cdet=0 range=1 | 63.182 | 94.006 | met on the schematic |
| first shaper, least of its differential and common-mode loops | at least 45 | 64.685 | deg | ff_wcs_hot | 64.685 | 64.685 | met on the schematic |
| biquad, least of its differential and common-mode loops | at least 45 | 111.72 | deg | ff_wcs_hot | 111.72 | 111.72 | met on the schematic |
| ADC driver with its SAR load, least of its loops | at least 45 | 58.528 | deg | ff_wcs_hot | 58.528 | 58.528 | met on the schematic |
| bias leaves the zero-current state after a supply ramp | at least 1 | 1 |  | ff_wcs_hot | 1 | 1 | met on the schematic |
| second of two full-scale hits 2 us apart, range B, error of its peak | at most 1 | 2.6817 | % | ff_wcs_hot | 2.6817 | 2.6817 | missed on the schematic |
| least drain-source voltage above saturation over the CSA core devices, idle | at least 50 | 56.277 | mV | ff_wcs_hot pol=0 | 56.277 | 86.281 | met on the schematic |
| pulse_a bench, first transient point against its operating point | at most 1 | 0.00045818 | mV | ff_wcs_hot | 0.00045818 | 0.00045818 | met on the schematic |
| pulse_b bench, first transient point against its operating point | at most 1 | 0.00035135 | mV | ff_wcs_hot | 0.00035135 | 0.00035135 | met on the schematic |
| linearity_a bench, first transient point against its operating point | at most 1 | 0.00045818 | mV | ff_wcs_hot | 0.00045818 | 0.00045818 | met on the schematic |
| linearity_b bench, first transient point against its operating point | at most 1 | 0.00035135 | mV | ff_wcs_hot | 0.00035135 | 0.00035135 | met on the schematic |
| pileup bench, first transient point against its operating point | at most 1 | 0.00035135 | mV | ff_wcs_hot | 0.00035135 | 0.00035135 | met on the schematic |
