# ENC against detector capacitance

Written by tools/enc_sweep.py from `make enc-sweep` at the tt corner (schematic blocks with the CSA
core extracted), commit 649d2d8. Each point is the enc_a or enc_b testbench with its
detector capacitance changed and everything else as in the sign-off, a .noise estimate.
The specification's points are 18.5 pF in range A and 40 pF in range B.

Range A, ENC in e rms:

| detector (pF) | 27 C | 85 C |
|---|---|---|
| 2 | 443 | 488 |
| 5 | 502 | 554 |
| 10 | 629 | 693 |
| 18.5 | 878 | 966 |
| 30 | 1233 | 1356 |
| 40 | 1542 | 1695 |

Range B, ENC in e rms:

| detector (pF) | 27 C | 85 C |
|---|---|---|
| 5 | 848 | 962 |
| 10 | 899 | 1019 |
| 20 | 1045 | 1180 |
| 30 | 1228 | 1382 |
| 40 | 1431 | 1607 |
| 50 | 1645 | 1844 |
