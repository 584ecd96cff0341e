# ENC floor of the input pair, sinks and loads

Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor_op.sp and benches/enc_floor.sp in ngspice) on commit 9ed72c2. This file is generated; rerun the target after a change of the CSA core, its bias or the peaking times.

## 1 Operating point of the channel

The currents and the input and fold voltages below come from the operating point of the whole channel with csa_core extracted (build/extracted/csa_core.merged.spice), range A, negative charge, at every locked corner and at 27 C and 85 C. The margins are drain-source voltage above saturation.

| corner | temp (C) | tail (mA) | sink (mA) | load (mA) | input (V) | fold (V) | sink drop (V) | sink margin (mV) | load margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.760 | 1.031 | 0.150 | 0.347 | 0.381 | 0.169 | 87.0 | 107.0 |
| tt | 85 | 2.080 | 1.239 | 0.197 | 0.410 | 0.453 | 0.206 | 99.1 | 117.3 |
| slow_cold | 27 | 1.448 | 0.865 | 0.139 | 0.321 | 0.347 | 0.156 | 69.3 | 83.6 |
| slow_cold | 85 | 1.729 | 1.050 | 0.183 | 0.380 | 0.418 | 0.191 | 81.6 | 91.9 |
| fast_hot | 27 | 2.161 | 1.229 | 0.149 | 0.381 | 0.417 | 0.182 | 107.2 | 139.2 |
| fast_hot | 85 | 2.528 | 1.458 | 0.195 | 0.448 | 0.484 | 0.218 | 114.7 | 152.7 |
| fast_hot_low | 27 | 1.964 | 1.157 | 0.174 | 0.355 | 0.381 | 0.171 | 82.5 | 103.8 |
| fast_hot_low | 85 | 2.312 | 1.381 | 0.223 | 0.418 | 0.446 | 0.207 | 89.2 | 113.6 |

## 2 Floor

The pair is two sg13_lv_pmos of W 5040 um and L 0.2 um (504 fingers) on an ideal tail of the channel's current at that corner and temperature, with its gates at the channel's input voltage. Each fold node, held at the channel's fold voltage, carries a drawn sink (888/0.5 um) and a drawn load (400/1 um) at the channel's currents, with ideal resistors as their degeneration and noiseless gate bias. The degeneration is the most that 1.14 V allows at the locked corners: each device takes its drawn drop plus its idle margin above the 50 mV saturation row at fast_hot_low and 85 C, which gives 178.0 ohm a sink and 285.3 ohm a load at every corner. The cascodes and the booster are left out. Input noise comes from .noise, the input capacitance from an ac run (1 to 10 MHz), and the gate current adds 2qIg. The detector resistance drives Cdet, Rf is the kit's rhigh string at the corner (4 units in range A, 1.14286 in range B), and the shaper is an ideal CR-RC^4 at the channel's own peaking time for that corner and temperature (pulse_a and pulse_b). Room is the quadrature difference between the limit and the floor, which is all that the cascodes, the booster, the bias lines and the later stages may add. Figures are in electrons rms.

| range | corner | temp (C) | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | sinks (e) | loads (e) | detector (e) | Rf (e) | floor (e) | limit (e) | room (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 27 | 159.7 | 4.20 | 1.04 | 3.000 | 559 | 198 | 126 | 314 | 124 | 694 | 800 | 398 |
| A | tt | 85 | 165.8 | 4.18 | 1.29 | 2.621 | 614 | 215 | 140 | 337 | 148 | 761 | 800 | 248 |
| A | slow_cold | 27 | 191.5 | 4.02 | 0.33 | 3.749 | 547 | 204 | 131 | 287 | 121 | 675 | 800 | 430 |
| A | slow_cold | 85 | 198.1 | 4.00 | 0.39 | 3.276 | 601 | 222 | 144 | 308 | 144 | 739 | 800 | 305 |
| A | fast_hot | 27 | 131.2 | 4.40 | 3.39 | 2.250 | 573 | 191 | 120 | 347 | 130 | 719 | 800 | 352 |
| A | fast_hot | 85 | 136.7 | 4.38 | 4.14 | 1.966 | 630 | 208 | 133 | 371 | 155 | 787 | 800 | 142 |
| A | fast_hot_low | 27 | 135.7 | 4.36 | 3.23 | 2.250 | 582 | 203 | 132 | 341 | 132 | 729 | 800 | 330 |
| A | fast_hot_low | 85 | 142.7 | 4.34 | 3.95 | 1.966 | 637 | 218 | 144 | 363 | 158 | 794 | 800 | 95 |
| B | tt | 27 | 294.0 | 4.20 | 1.04 | 0.857 | 901 | 298 | 190 | 501 | 315 | 1134 | 1300 | 635 |
| B | tt | 85 | 306.3 | 4.18 | 1.29 | 0.749 | 993 | 323 | 210 | 536 | 375 | 1250 | 1300 | 356 |
| B | slow_cold | 27 | 357.0 | 4.02 | 0.33 | 1.071 | 889 | 307 | 196 | 454 | 310 | 1107 | 1300 | 682 |
| B | slow_cold | 85 | 365.7 | 4.00 | 0.39 | 0.936 | 983 | 336 | 218 | 491 | 367 | 1226 | 1300 | 433 |
| B | fast_hot | 27 | 238.1 | 4.40 | 3.39 | 0.643 | 917 | 286 | 180 | 556 | 327 | 1172 | 1300 | 563 |
| B | fast_hot | 85 | 245.7 | 4.38 | 4.14 | 0.562 | 1015 | 313 | 200 | 598 | 388 | 1295 | 1300 | 110 |
| B | fast_hot_low | 27 | 243.8 | 4.36 | 3.23 | 0.643 | 934 | 306 | 198 | 550 | 331 | 1190 | 1300 | 522 |
| B | fast_hot_low | 85 | 256.5 | 4.34 | 3.95 | 0.562 | 1025 | 330 | 217 | 586 | 397 | 1307 | 1300 | none |

## 3 Current flat over temperature

The same floor at fast_hot and 85 C with the tail, sink and load currents held at their tt, 27 C values (1.760 mA tail) and every voltage as at fast_hot, as a bias current flat over temperature would give:

| range | corner | temp (C) | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | sinks (e) | loads (e) | detector (e) | Rf (e) | floor (e) | limit (e) | room (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | fast_hot | 85 | 136.7 | 4.25 | 3.80 | 1.966 | 713 | 276 | 174 | 371 | 155 | 881 | 800 | none |
| B | fast_hot | 85 | 245.7 | 4.25 | 3.80 | 0.562 | 1133 | 418 | 262 | 598 | 388 | 1426 | 1300 | none |
