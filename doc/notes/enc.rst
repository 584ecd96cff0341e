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

Attempt 5
---------

The CSA core resized for the ENC floor: input pair of 5040/0.2 um a device
(504 fingers) on a 1.76 mA tail, folding sinks of 1.08 mA with 0.18 V of rppd
degeneration, 0.2 mA in each cascode branch, the load mirror 400/1 um at
0.21 V, the reference filter at 5.25 Mohm and 96 pF, and range-B Rf at
0.86 Mohm with Rpz of seven units. The booster had 60 uA and 40/1.4 um input
devices in moderate inversion, so that their Vsg cleared the cascode's Vgs.
Run on the schematic with::

    signoff sim signoff/channel.toml enc_a enc_b --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/enc_all

The results in e are given below, with the block shares printed by the ENC
post script at the worst corner of each row.

=========================  ======  ======  ======  ======  ======  ======
Row                        tt 27   tt 85   sc 27   sc 85   fh 27   fh 85
=========================  ======  ======  ======  ======  ======  ======
enc_a                      1032    1144    992     1096    1083    1207
enc_b                      1519    1719    1521    1712    2240    1730
=========================  ======  ======  ======  ======  ======  ======

The enc_b figure at fast_hot and 27 C comes from a failed operating point that
ngspice replaced by a transient one (its log shows gmin and source stepping
failing, and the gain check reads 6 %), so it is not a measurement of the
circuit.

Shares of enc_a at fast_hot and 85 C: csa_core 1095, detector resistance 402,
shaper1 187, csa_feedback 163, csa_bias 135, biquad 125, driver 69, reference
filter 31, bias 25. Shares of enc_b at fast_hot and 85 C: csa_core 1321,
detector resistance 601, shaper1 554, csa_feedback 448, biquad 414, csa_bias
305, driver 280, bias 196, reference filter 92.

Inside csa_core, the device spectra of the same noise1 plot were summed by
group with a script that is not kept in the project (it reads
noise_devices.raw with the reader of tools/channel_figures.py). At fast_hot
and 85 C, in e:

==========  =======  =======
Group       enc_a    enc_b
==========  =======  =======
pair        674      1018
booster     798      697
sinks       238      335
loads       220      309
tail        50       108
cascodes    44       46
==========  =======  =======

The booster was the largest source in range A. Its input noise sets the
folding node, and the 5040 um pair couples that node to the CSA input through
its gate-drain capacitance, three times that of the first pair, and through
its output conductance at L = 0.2 um.

Attempt 6
---------

Attempt 5 with a quieter booster and the cascode branches brought up to
0.2 mA. The booster has 120 uA, 180/1.5 um input devices in weak inversion
with their body on vdd (the body effect gives them the Vsg that clears the
cascode's Vgs), 7.6/2 um mirror loads and 10 pF on its output. The tail is
1.72 mA, the sinks 1.06 mA with 0.18 V of degeneration (162 ohm), and the load
mirror sits at 0.235 V. Run on the schematic with::

    signoff sim signoff/channel.toml enc_a enc_b --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/enc_final3

The results in e are given below. Every operating point converged.

=========================  ======  ======  ======  ======  ======  ======
Row                        tt 27   tt 85   sc 27   sc 85   fh 27   fh 85
=========================  ======  ======  ======  ======  ======  ======
enc_a                      903     994     875     963     939     1033
enc_b                      1457    1637    1464    1638    1465    1645
=========================  ======  ======  ======  ======  ======  ======

The block shares printed by the ENC post script at 85 C, in e, are given
below.

================  ======  ======  ======  ======  ======  ======
Block             A tt    A sc    A fh    B tt    B sc    B fh
================  ======  ======  ======  ======  ======  ======
csa_core          871     845     902     1212    1194    1220
detector          370     338     406     541     488     602
shaper1           191     197     185     582     616     554
csa_feedback      158     157     163     433     430     448
biquad            133     142     123     454     498     414
csa_bias          110     115     112     267     285     255
driver            72      75      68      299     320     280
bias              26      30      23      169     166     188
reference filter  27      24      31      82      74      92
================  ======  ======  ======  ======  ======  ======

The groups inside csa_core at 85 C, summed as in attempt 5, in e:

==========  ======  ======  ======  ======  ======  ======
Group       A tt    A sc    A fh    B tt    B sc    B fh
==========  ======  ======  ======  ======  ======  ======
pair        668     652     685     1021    1009    1029
booster     427     398     463     405     386     413
loads       261     260     255     367     365     358
sinks       248     246     249     347     343     349
tail        19      17      25      74      71      78
cascodes    34      30      39      39      36      41
==========  ======  ======  ======  ======  ======  ======

Against attempt 4, range A at fast_hot and 85 C fell from 1084 e to 1033 e and
range B from 1863 e (slow_cold, 85 C) to 1645 e (fast_hot, 85 C). The pair
(685 e), the detector resistance (406 e) and csa_feedback (163 e) alone come
to 813 e in range A, so the row stays out of reach within the power row, as
the floor predicted. The booster is still 463 e against about 150 e
budgeted, because its noise reaches the input through the pair's gate-drain
capacitance. The loads and sinks are near 250 e each. In range B the later
stages (shaper1, biquad and driver) and the CSA bias lines add about 900 e in
quadrature.

Attempt 7
---------

Attempt 6 drawn and extracted, with the range-A peaking and gain re-centred
(driver range-A capacitor 4.6 pF, biquad range-A gain 3.7 % higher), and two
trials on top of it that were not taken.

The design as built was run with the CSA core extracted (parallel fingers
merged) and every other block from its schematic, in the sign-off run of the
channel configuration on commit c37313c (runs/channel-signoff.md). The
results in e are given below.

=========================  ======  ======  ======  ======  ======  ======
Row                        tt 27   tt 85   sc 27   sc 85   fh 27   fh 85
=========================  ======  ======  ======  ======  ======  ======
enc_a                      837     923     813     895     870     959
enc_b                      1402    1574    1401    1571    1413    1585
=========================  ======  ======  ======  ======  ======  ======

The shares at fast_hot and 85 C, printed by the ENC post script of the same
run, are given below in e. The groups inside csa_core are summed by device
name, which the merged extraction takes from the schematic.

=================  =======  =======
Source             enc_a    enc_b
=================  =======  =======
csa_core           821      1171
  pair             656      1008
  booster          357      334
  loads            240      345
  sinks            239      341
  tail             24       71
  cascodes         33       36
  follower         7        16
detector 70 ohm    411      607
shaper1            177      532
csa_feedback       163      448
biquad             107      377
driver             60       265
csa_bias           89       222
bias               20       165
reference filter   30       92
=================  =======  =======

The extracted core gives less noise than its schematic. Before the
re-centre, enc_a at tt and 27 C was 848 e with the core extracted and 909 e
on the schematic (layout note), and at fast_hot and 85 C the booster share
was 362 e against 468 e. The cause was not found. The merged netlist carries
Magic's junction areas in place of the kit's estimates.

Two trials were run on the schematic at the same supply current and not
taken into the design:

* Twelve tail units moved to the booster (tail 1.6 mA, booster 220 uA,
  booster inputs 180/0.75 um, its loads 15.2/2 um, 2 x 8.4 pF on its output,
  sinks trimmed to keep 0.2 mA a branch). The booster fell from 468 e to
  347 e in range A at fast_hot and 85 C, but the pair, loads and sinks rose
  with the lower tail, so enc_a went from 1041 e to 1017 e and enc_b from
  1633 e to 1631 e. Range A at 0 pF lost 3 to 7 degrees of loop margin, and
  the core would have to be drawn again, so the change was not taken (note
  on the booster load headroom).
* Range-B gain moved into shaper1 by 1.1 times and out of the biquad. enc_b
  at fast_hot and 85 C fell from 1585 e to 1575 e (CSA core extracted),
  because the driver's share does not change and shaper1's outputs were
  already at 0.30 V to 0.33 V a side, above the 0.31 V budget (range-B gain
  split note).

The floor of the pair, the detector resistance and Rf alone, run by `make
enc-floor` at the same tail (1.72 mA), pair (5040/0.2 um) and peaking times
(runs/enc-floor.md), is 837 e in range A and 1353 e in range B at fast_hot
and 85 C. Both are above their limits before any other source, and a 1.5 to
2.2 times larger pair changes them by less than 30 e. Only a tail of about
2.3 mA brings range A under 800 e (776 e), which the power row (3.99 mW of
4 mW at tt now) cannot carry with the later stages. Both ENC rows are
therefore out of reach with this architecture within the power row. They
stay in signoff/pending with their best figures, 959 e and 1585 e.
