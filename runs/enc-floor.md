# ENC floor of the input pair

Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor.sp in ngspice) on commit 70a7540. This file is generated; rerun the target after a change of the pair, its tail or the peaking times.

The pair is two sg13_lv_pmos of W 5040 um and L 0.2 um (504 fingers) on an ideal tail of 1.72 mA, with ideal drain sources. Its input noise comes from .noise, its input capacitance from an ac run (1 to 10 MHz) and its gate current adds 2qIg. The detector resistance drives Cdet, Rf is the kit's rhigh string at the corner (4 units in range A, 1.14286 in range B), and the shaper is an ideal CR-RC^4 at the channel's own peaking time for that corner. Figures are in electrons rms.

| case | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | detector 70 Ohm (e) | Rf (e) | floor (e) | limit (e) |
|---|---|---|---|---|---|---|---|---|---|
| A, fast_hot, 85 C | 132.5 | 4.26 | 3.95 | 1.966 | 731 | 377 | 152 | 837 | 800 |
| A, tt, 27 C | 155.6 | 4.20 | 1.07 | 3.000 | 570 | 318 | 122 | 664 | 800 |
| B, fast_hot, 85 C | 243.5 | 4.26 | 3.95 | 0.562 | 1149 | 601 | 386 | 1353 | 1300 |
| B, slow_cold, 85 C | 352.3 | 4.00 | 0.40 | 0.936 | 997 | 500 | 360 | 1172 | 1300 |
| B, tt, 27 C | 292.3 | 4.20 | 1.07 | 0.857 | 911 | 502 | 314 | 1086 | 1300 |

The pair alone and the floor (pair / floor) for other pair areas at L 0.2 um and for two tails, at the two worst cases above:

| case | tail (mA) | 700 um2 | 1000 um2 | 1500 um2 | 2200 um2 |
|---|---|---|---|---|---|
| A, fast_hot, 85 C | 1.72 | 729 / 834 | 731 / 836 | 759 / 861 | 818 / 913 |
| A, fast_hot, 85 C | 2.3 | 665 / 779 | 661 / 776 | 680 / 792 | 726 / 832 |
| B, fast_hot, 85 C | 1.72 | 1197 / 1394 | 1150 / 1354 | 1130 / 1337 | 1147 / 1351 |
| B, fast_hot, 85 C | 2.3 | 1106 / 1317 | 1051 / 1271 | 1021 / 1246 | 1025 / 1249 |
