# SAR sampling record

Written by tools/sar_sampling.py from `make sar-sampling` (benches/sar_sampling.sp, schematic blocks with the CSA core extracted), commit 649d2d8.

The SAR switches open and close at 10 MS/s (30 ns track, 70 ns conversion) with one opening on the
held-on pulse peak of a full-scale pulse (mode A, -100 fC at 18.5 pF; mode B, +500 fC at 40 pF).
While they are open the array top plates are pulled to vdd/2, so every closing takes back 1 pF
times the output's distance from it. The sample error is the array voltage at an opening less the
output of the same run with the switches held on. The kickback is the largest distance between the
two outputs over the pulse. The sample error splits into the driver's part (its clocked output less
the held-on one) and the switch's part (the array less the clocked output), each given at its worst
sample. One LSB is 1.17 mV (1.2 V differential over 10 bits).
This is a record and no row of the sign-off.

| corner | mode | samples | error at peak (mV) | worst sample error (mV) | worst (LSB) | driver part (mV) | switch part (mV) | kickback (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | A | 6 | 3.11 | -10.16 | 8.67 | -7.19 | 6.09 | 28.4 |
| tt | B | 6 | -6.63 | 10.36 | 8.84 | 7.20 | 3.78 | -28.0 |
| slow_cold | A | 6 | -8.52 | 14.88 | 12.70 | -7.17 | 14.02 | 25.3 |
| slow_cold | B | 6 | -3.20 | 41.09 | 35.07 | 8.48 | 38.86 | -25.5 |
| fast_hot | A | 6 | 5.68 | -9.35 | 7.97 | -5.27 | -4.08 | 32.5 |
| fast_hot | B | 6 | -4.71 | 7.44 | 6.35 | 4.10 | 3.34 | -30.0 |
