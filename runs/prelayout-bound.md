# pre_layout bound of the extracted CSA core

Written by `make prelayout-bound` (tools/prelayout_bound.py) on commit 1f3244c. This file is generated; rerun the target after a change of the CSA core or its extraction.

The sign-off simulates csa_core's merged extraction with pre_layout=0 on every MOS, so the kit's model leaves out its gate-to-contact estimate, and Magic's capacitance extraction does not add that coupling back. The same rows were run on the same extraction with pre_layout=1 on every MOS (`signoff sim` of the channel configuration with csa_core_netlist pointing at the copy), which bounds the true figure from the other side. Every other block is simulated from its schematic. The run netlists hold pre_layout=0 on every csa_core MOS in 32 runs and pre_layout=1 on every one in 32 runs (17 devices a run).

The worst bound of each row is given below.

| row | worst bound | where | extracted there |
|---|---|---|---|
| enc_a | 1112.0 e | fast_hot_low temp=85 | 1028.5 e |
| enc_b | 1736.7 e | fast_hot_low temp=85 | 1674.0 e |
| csa_phase_margin | 64.5 deg | slow_cold cdet=0 range=1 | 62.2 deg |

Every figure is given below, the ENC rows at 27 C and 85 C and the CSA loop margin at 0 and 40 pF in both ranges.

| row | where | extracted, pre_layout=0 | bound, pre_layout=1 | change | limit | bound holds |
|---|---|---|---|---|---|---|
| enc_a | tt temp=27 | 879.8 e | 953.3 e | +73.5 e | at most 800 e | no |
| enc_a | tt temp=85 | 969.0 e | 1047.8 e | +78.8 e | at most 800 e | no |
| enc_a | slow_cold temp=27 | 856.5 e | 927.7 e | +71.2 e | at most 800 e | no |
| enc_a | slow_cold temp=85 | 941.7 e | 1017.5 e | +75.8 e | at most 800 e | no |
| enc_a | fast_hot temp=27 | 911.8 e | 988.4 e | +76.5 e | at most 800 e | no |
| enc_a | fast_hot temp=85 | 1005.4 e | 1087.5 e | +82.2 e | at most 800 e | no |
| enc_a | fast_hot_low temp=27 | 934.2 e | 1011.9 e | +77.7 e | at most 800 e | no |
| enc_a | fast_hot_low temp=85 | 1028.5 e | 1112.0 e | +83.5 e | at most 800 e | no |
| enc_b | tt temp=27 | 1433.4 e | 1484.9 e | +51.5 e | at most 1300 e | no |
| enc_b | tt temp=85 | 1608.8 e | 1666.0 e | +57.2 e | at most 1300 e | no |
| enc_b | slow_cold temp=27 | 1432.9 e | 1483.1 e | +50.2 e | at most 1300 e | no |
| enc_b | slow_cold temp=85 | 1605.4 e | 1660.3 e | +54.9 e | at most 1300 e | no |
| enc_b | fast_hot temp=27 | 1443.5 e | 1497.3 e | +53.8 e | at most 1300 e | no |
| enc_b | fast_hot temp=85 | 1619.3 e | 1679.2 e | +59.9 e | at most 1300 e | no |
| enc_b | fast_hot_low temp=27 | 1483.4 e | 1539.7 e | +56.3 e | at most 1300 e | no |
| enc_b | fast_hot_low temp=85 | 1674.0 e | 1736.7 e | +62.7 e | at most 1300 e | no |
| csa_phase_margin | tt cdet=0 range=0 | 80.9 deg | 94.4 deg | +13.6 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=0 range=1 | 63.8 deg | 67.2 deg | +3.4 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=4e-11 range=0 | 93.7 deg | 94.1 deg | +0.3 deg | at least 55 deg | yes |
| csa_phase_margin | tt cdet=4e-11 range=1 | 81.9 deg | 81.5 deg | -0.3 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=0 range=0 | 73.4 deg | 84.4 deg | +11.0 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=0 range=1 | 62.2 deg | 64.5 deg | +2.3 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=4e-11 range=0 | 91.8 deg | 92.6 deg | +0.9 deg | at least 55 deg | yes |
| csa_phase_margin | slow_cold cdet=4e-11 range=1 | 80.1 deg | 79.5 deg | -0.5 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=0 range=0 | 91.6 deg | 105.9 deg | +14.2 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=0 range=1 | 65.0 deg | 68.8 deg | +3.9 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=4e-11 range=0 | 94.7 deg | 94.3 deg | -0.4 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot cdet=4e-11 range=1 | 83.9 deg | 83.6 deg | -0.3 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=0 range=0 | 99.9 deg | 110.4 deg | +10.6 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=0 range=1 | 67.9 deg | 72.1 deg | +4.2 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=4e-11 range=0 | 95.6 deg | 95.0 deg | -0.6 deg | at least 55 deg | yes |
| csa_phase_margin | fast_hot_low cdet=4e-11 range=1 | 84.5 deg | 84.4 deg | -0.1 deg | at least 55 deg | yes |
