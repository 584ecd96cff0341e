# ENC floor of the input pair

Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor.sp in ngspice) on commit 5126120. This file is generated; rerun the target after a change of the pair, its tail or the peaking times.

The pair is two sg13_lv_pmos of W 5000 um and L 0.2 um (500 fingers) on an ideal tail of 1.8 mA, with ideal drain sources. Its input noise comes from .noise, its input capacitance from an ac run (1 to 10 MHz) and its gate current adds 2qIg. The detector resistance drives Cdet, Rf is the kit's rhigh string at the corner (4 units in range A, 0.8 in range B), and the shaper is an ideal CR-RC^4 at the channel's own peaking time for that corner. Figures are in electrons rms.

| case | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | detector 70 Ohm (e) | Rf (e) | floor (e) | limit (e) |
|---|---|---|---|---|---|---|---|---|---|
| A, fast_hot, 85 C | 133.8 | 4.24 | 3.97 | 1.966 | 716 | 375 | 153 | 823 | 800 |
| A, tt, 27 C | 158.0 | 4.19 | 1.07 | 3.000 | 558 | 316 | 123 | 653 | 800 |
| B, fast_hot, 85 C | 244.5 | 4.24 | 3.97 | 0.393 | 1131 | 600 | 463 | 1361 | 1300 |
| B, slow_cold, 85 C | 355.2 | 3.99 | 0.41 | 0.655 | 984 | 498 | 432 | 1184 | 1300 |
| B, tt, 27 C | 297.0 | 4.19 | 1.07 | 0.600 | 896 | 498 | 378 | 1093 | 1300 |

The pair alone and the floor (pair / floor) for other pair areas at L 0.2 um and for two tails, at the two worst cases above:

| case | tail (mA) | 700 um2 | 1000 um2 | 1500 um2 | 2200 um2 |
|---|---|---|---|---|---|
| A, fast_hot, 85 C | 1.8 | 715 / 822 | 716 / 823 | 743 / 846 | 799 / 896 |
| A, fast_hot, 85 C | 2.3 | 663 / 777 | 658 / 773 | 677 / 789 | 723 / 828 |
| B, fast_hot, 85 C | 1.8 | 1180 / 1402 | 1131 / 1361 | 1110 / 1344 | 1124 / 1356 |
| B, fast_hot, 85 C | 2.3 | 1105 / 1340 | 1049 / 1294 | 1019 / 1270 | 1023 / 1273 |
