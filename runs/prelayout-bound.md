# pre_layout bound of the extracted CSA core

Written by `make prelayout-bound` (tools/prelayout_bound.py) on commit 649d2d8. This file is generated; rerun the target after a change of the CSA core or its extraction.

The sign-off simulates csa_core's merged extraction with pre_layout=0 on every MOS, so the kit's model leaves out its gate-to-contact estimate, and Magic's capacitance extraction does not add that coupling back. The same rows were run on the same extraction with pre_layout=1 on every MOS (`signoff sim` of the channel configuration with csa_core_netlist pointing at the copy), which bounds the true figure from the other side. Every other block is simulated from its schematic. The run netlists hold pre_layout=0 on every csa_core MOS in 32 runs and pre_layout=1 on every one in 32 runs (17 devices a run).

The worst bound of each row is given below.

| row | worst bound | where | extracted there |
|---|---|---|---|
| enc_a | 1109.5 e | fast_hot_low temp=85 | 1025.9 e |
| enc_b | 1735.4 e | fast_hot_low temp=85 | 1672.5 e |
| csa_phase_margin | 63.2 deg | slow_cold cdet=0 range=1 | 61.2 deg |

Every figure is given below, the ENC rows at 27 C and 85 C and the CSA loop margin at 0 and 40 pF in both ranges.

| row | where | extracted, pre_layout=0 | bound, pre_layout=1 | change | limit | bound holds |
|---|---|---|---|---|---|---|
| enc_a | tt temp=27 | 877.6 e | 951.2 e | +73.6 e | at most 800 e | no |
| enc_a | tt temp=85 | 966.4 e | 1045.3 e | +78.9 e | at most 800 e | no |
| enc_a | slow_cold temp=27 | 853.9 e | 925.3 e | +71.3 e | at most 800 e | no |
| enc_a | slow_cold temp=85 | 938.7 e | 1014.5 e | +75.8 e | at most 800 e | no |
| enc_a | fast_hot temp=27 | 910.4 e | 987.2 e | +76.8 e | at most 800 e | no |
| enc_a | fast_hot temp=85 | 1003.7 e | 1086.0 e | +82.3 e | at most 800 e | no |
| enc_a | fast_hot_low temp=27 | 931.9 e | 1009.7 e | +77.8 e | at most 800 e | no |
| enc_a | fast_hot_low temp=85 | 1025.9 e | 1109.5 e | +83.6 e | at most 800 e | no |
| enc_b | tt temp=27 | 1431.0 e | 1482.8 e | +51.9 e | at most 1300 e | no |
| enc_b | tt temp=85 | 1606.8 e | 1664.4 e | +57.5 e | at most 1300 e | no |
| enc_b | slow_cold temp=27 | 1430.1 e | 1480.6 e | +50.5 e | at most 1300 e | no |
| enc_b | slow_cold temp=85 | 1602.8 e | 1657.9 e | +55.2 e | at most 1300 e | no |
| enc_b | fast_hot temp=27 | 1441.7 e | 1495.9 e | +54.2 e | at most 1300 e | no |
| enc_b | fast_hot temp=85 | 1618.1 e | 1678.4 e | +60.3 e | at most 1300 e | no |
| enc_b | fast_hot_low temp=27 | 1480.8 e | 1537.4 e | +56.6 e | at most 1300 e | no |
| enc_b | fast_hot_low temp=85 | 1672.5 e | 1735.4 e | +62.9 e | at most 1300 e | no |
| csa_phase_margin | tt cdet=0 range=0 | 79.3 deg | 91.9 deg | +12.6 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=0 range=1 | 62.8 deg | 65.7 deg | +2.9 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=4e-11 range=0 | 92.9 deg | 93.3 deg | +0.4 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=4e-11 range=1 | 80.8 deg | 80.4 deg | -0.4 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=0 range=0 | 72.5 deg | 82.6 deg | +10.1 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=0 range=1 | 61.2 deg | 63.2 deg | +2.0 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=4e-11 range=0 | 90.8 deg | 91.8 deg | +0.9 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=4e-11 range=1 | 79.0 deg | 78.4 deg | -0.6 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=0 range=0 | 89.2 deg | 103.2 deg | +14.0 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=0 range=1 | 63.8 deg | 66.8 deg | +3.1 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=4e-11 range=0 | 93.9 deg | 93.6 deg | -0.3 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=4e-11 range=1 | 82.8 deg | 82.5 deg | -0.3 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=0 range=0 | 97.6 deg | 108.7 deg | +11.1 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=0 range=1 | 66.8 deg | 70.3 deg | +3.5 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=4e-11 range=0 | 95.0 deg | 94.5 deg | -0.6 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=4e-11 range=1 | 83.7 deg | 83.6 deg | -0.1 deg | at least 55 deg | yes |
