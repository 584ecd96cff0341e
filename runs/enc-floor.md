# ENC floor of the input pair, sinks and loads

Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor_op.sp and benches/enc_floor.sp in ngspice) on commit ea6140c. This file is generated; rerun the target after a change of the CSA core, its bias or the peaking times.

## 1 Operating point of the channel

The currents and the input and fold voltages below come from the operating point of the whole channel with csa_core extracted (build/extracted/csa_core.merged.spice), range A, negative charge, at every locked corner and at 27 C and 85 C. The margins are drain-source voltage above saturation.

| corner | temp (C) | tail (mA) | sink (mA) | load (mA) | input (V) | fold (V) | sink drop (V) | sink margin (mV) | load margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.755 | 1.058 | 0.179 | 0.347 | 0.380 | 0.174 | 81.0 | 94.1 |
| tt | 85 | 2.075 | 1.271 | 0.231 | 0.410 | 0.452 | 0.211 | 92.0 | 102.9 |
| slow_cold | 27 | 1.444 | 0.888 | 0.163 | 0.321 | 0.346 | 0.160 | 63.9 | 72.2 |
| slow_cold | 85 | 1.725 | 1.077 | 0.211 | 0.381 | 0.417 | 0.196 | 75.0 | 78.9 |
| fast_hot | 27 | 2.155 | 1.261 | 0.182 | 0.381 | 0.415 | 0.187 | 100.8 | 124.3 |
| fast_hot | 85 | 2.521 | 1.495 | 0.233 | 0.447 | 0.483 | 0.224 | 107.3 | 136.6 |
| fast_hot_low | 27 | 1.959 | 1.187 | 0.205 | 0.355 | 0.380 | 0.176 | 76.5 | 91.0 |
| fast_hot_low | 85 | 2.306 | 1.415 | 0.259 | 0.418 | 0.445 | 0.212 | 82.3 | 99.6 |

## 2 Floor

The pair is two sg13_lv_pmos of W 5040 um and L 0.2 um (504 fingers) on an ideal tail of the channel's current at that corner and temperature, with its gates at the channel's input voltage. Each fold node, held at the channel's fold voltage, carries a drawn sink (888/0.5 um) and a drawn load (400/1 um) at the channel's currents, with ideal resistors as their degeneration and noiseless gate bias. The degeneration is the most that 1.14 V allows at the locked corners: each device takes its drawn drop plus its idle margin above the 50 mV saturation row at fast_hot_low and 85 C, which gives 172.4 ohm a sink and 191.7 ohm a load at every corner. The cascodes and the booster are left out. Input noise comes from .noise, the input capacitance from an ac run (1 to 10 MHz), and the gate current adds 2qIg. The detector resistance drives Cdet, Rf is the kit's rhigh string at the corner (4 units in range A, 1.14286 in range B), and the shaper is an ideal CR-RC^4 at the channel's own peaking time for that corner and temperature (pulse_a and pulse_b). Room is the quadrature difference between the limit and the floor, which is all that the cascodes, the booster, the bias lines and the later stages may add. Figures are in electrons rms.

| range | corner | temp (C) | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | sinks (e) | loads (e) | detector (e) | Rf (e) | floor (e) | limit (e) | room (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | 27 | 159.6 | 4.20 | 1.04 | 3.000 | 559 | 202 | 144 | 314 | 124 | 699 | 800 | 389 |
| A | tt | 85 | 165.6 | 4.18 | 1.28 | 2.621 | 615 | 219 | 159 | 337 | 148 | 766 | 800 | 230 |
| A | slow_cold | 27 | 191.4 | 4.01 | 0.32 | 3.749 | 547 | 208 | 148 | 287 | 121 | 680 | 800 | 422 |
| A | slow_cold | 85 | 197.7 | 3.99 | 0.39 | 3.276 | 602 | 226 | 164 | 308 | 144 | 745 | 800 | 290 |
| A | fast_hot | 27 | 131.1 | 4.40 | 3.37 | 2.250 | 574 | 194 | 138 | 347 | 130 | 723 | 800 | 342 |
| A | fast_hot | 85 | 136.6 | 4.38 | 4.13 | 1.966 | 631 | 211 | 152 | 371 | 155 | 792 | 800 | 111 |
| A | fast_hot_low | 27 | 135.5 | 4.36 | 3.22 | 2.250 | 583 | 206 | 150 | 341 | 132 | 734 | 800 | 318 |
| A | fast_hot_low | 85 | 142.2 | 4.33 | 3.93 | 1.966 | 638 | 223 | 164 | 364 | 158 | 801 | 800 | none |
| B | tt | 27 | 293.9 | 4.20 | 1.04 | 0.857 | 902 | 303 | 217 | 501 | 315 | 1141 | 1300 | 623 |
| B | tt | 85 | 306.1 | 4.18 | 1.28 | 0.749 | 994 | 329 | 241 | 536 | 375 | 1258 | 1300 | 328 |
| B | slow_cold | 27 | 356.9 | 4.01 | 0.32 | 1.071 | 889 | 313 | 224 | 455 | 310 | 1114 | 1300 | 670 |
| B | slow_cold | 85 | 365.6 | 3.99 | 0.39 | 0.936 | 984 | 342 | 249 | 491 | 367 | 1234 | 1300 | 410 |
| B | fast_hot | 27 | 238.0 | 4.40 | 3.37 | 0.643 | 918 | 292 | 207 | 557 | 327 | 1178 | 1300 | 550 |
| B | fast_hot | 85 | 245.6 | 4.38 | 4.13 | 0.562 | 1016 | 319 | 230 | 599 | 388 | 1302 | 1300 | none |
| B | fast_hot_low | 27 | 243.7 | 4.36 | 3.22 | 0.643 | 935 | 311 | 228 | 550 | 331 | 1198 | 1300 | 506 |
| B | fast_hot_low | 85 | 256.2 | 4.33 | 3.93 | 0.562 | 1026 | 336 | 249 | 586 | 396 | 1314 | 1300 | none |

## 3 Current flat over temperature

The same floor at fast_hot and 85 C with the tail, sink and load currents held at their tt, 27 C values (1.755 mA tail) and every voltage as at fast_hot, as a bias current flat over temperature would give:

| range | corner | temp (C) | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | sinks (e) | loads (e) | detector (e) | Rf (e) | floor (e) | limit (e) | room (e) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | fast_hot | 85 | 136.6 | 4.25 | 3.79 | 1.966 | 714 | 281 | 198 | 371 | 155 | 888 | 800 | none |
| B | fast_hot | 85 | 245.6 | 4.25 | 3.79 | 0.562 | 1134 | 425 | 299 | 599 | 388 | 1437 | 1300 | none |
