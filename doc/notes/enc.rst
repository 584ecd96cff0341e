ENC against its limits
======================

The ENC rows (800 e in range A at 18.5 pF, 1300 e in range B at 40 pF, at the
worst corner) are not met yet. Each attempt is recorded here with the run that
measured it. Every figure is a .noise estimate on the schematic, from the
enc_a and enc_b benches.

Attempt 1
---------

First cut of every block: a folded-cascode CSA with 53 dB of gain, shaper1 with
k = 4 and two poles, the first driver. signoff sim of enc_a and enc_b at tt:
2103 e (A) and 2406 e (B) at 27 C, 2251 e and 2749 e at 85 C. The CSA's
Miller input capacitance of 17.5 pF and the unfiltered driver noise dominated.

Attempt 2
---------

Gain-boosted CSA (76 dB, 3.1 pF input) with range-switched compensation,
shaper1 with k = 8 and one pole, a quieter biquad, and the driver as the last
shaping pole. signoff run of the channel configuration: 1686 e to 1933 e in
range A and 2034 e to 2363 e in range B over the corners, worst at fast_hot and
85 C. The breakdown of enc_a at tt, 27 C, taken before the second cut of
shaper1 and the biquad (ENC share of each block, adding in quadrature), was
csa_core 1291 e, bias lines reaching the CSA through its bias
current 895 e, detector resistance 291 e, shaper1 363 e, biquad 387 e, driver
70 e, reference filter 39 e. Inside csa_core the pair gave 650 e, the four
booster amplifiers about 800 e and the tail bias diode 557 e. After the second
cut of shaper1 and the biquad, a run with a noiseless CSA-like source gave
shaper1 209 e, biquad 146 e and driver 58 e in range A, and 613 e, 560 e and
253 e in range B.

Attempt 3
---------

Bias lines of csa_core filtered near 30 kHz, the mirror-side booster replaced
by a static cascode, a quieter output-side booster. signoff sim of enc_a and
enc_b at tt and fast_hot: 974 e to 1106 e in range A and 1835 e to 2064 e in
range B. The breakdown of enc_a at tt, 27 C: csa_core 861 e (the input pair
727 e, of which about 265 e a device is 1/f noise, the sink resistors about
250 e, the loads about 265 e, the booster about 250 e), detector resistance
339 e, bias cell 100 e. In range B about 510 e came from the bias cell's 1/f
noise through a bias-current term in the driver baseline, which was then
removed.

Attempt 4
---------

Third cut of shaper1 and the biquad (pole-zero ratio 16 in range A, lower
biquad resistors, filtered bias mirrors), the driver without a bias-current
term in its baseline, and the reference filter at 64 pF. signoff run of the
channel configuration (runs/channel-signoff.md): 931 e to 1084 e in range A,
worst at fast_hot and 85 C, and 1655 e to 1863 e in range B, worst at
slow_cold and 85 C. The shares of enc_a at fast_hot, 85 C: csa_core 967 e,
detector resistance 408 e, shaper1 190 e, csa_feedback 157 e, biquad 120 e,
driver 67 e, reference filter 30 e, bias 18 e. The shares of enc_b at
slow_cold, 85 C: csa_core 1484 e, shaper1 648 e, csa_feedback 507 e, biquad
500 e, detector resistance 487 e, driver 322 e.

The input pair of the CSA is the largest single source in both ranges. At
0.66 mA a side its thermal and 1/f noise alone come near the range-A limit at
fast_hot, so the next attempt has to raise the pair's current within the 4 mW
power row (3.35 mW at tt now) or trade its area for less 1/f noise, and then
lower the gm of the CSA loads and sinks and of the shaper loads.
