# ENC against detector capacitance

Written by tools/enc_sweep.py from `make enc-sweep` at the tt corner (schematic blocks with the CSA
core extracted), commit d438395. Each point is the enc_a or enc_b testbench with its
detector capacitance changed and everything else as in the sign-off, a .noise estimate.
The specification's points are 18.5 pF in range A and 40 pF in range B.

Range A, ENC in e rms:

| detector (pF) | 27 C | 85 C |
|---|---|---|
| 2 | 379 | 420 |
| 5 | 442 | 490 |
| 10 | 576 | 637 |
| 18.5 | 837 | 923 |
| 30 | 1205 | 1325 |
| 40 | 1522 | 1673 |

Range B, ENC in e rms:

| detector (pF) | 27 C | 85 C |
|---|---|---|
| 5 | 823 | 935 |
| 10 | 873 | 990 |
| 20 | 1017 | 1148 |
| 30 | 1199 | 1350 |
| 40 | 1402 | 1574 |
| 50 | 1617 | 1812 |
