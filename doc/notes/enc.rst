ENC against its limits
======================

The ENC rows (800 e in range A at 18.5 pF, 1300 e in range B at 40 pF, at the
worst corner) are not met yet. Each attempt is recorded here with the run that
measured it. Every figure is a .noise estimate from the enc_a and enc_b
benches, on the schematic up to attempt 6 and with the CSA core extracted
from attempt 7 on.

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

The extracted core gave less noise than its schematic. Before the re-centre,
enc_a at tt and 27 C was 848 e with the core extracted and 909 e on the
schematic (layout note), and at fast_hot and 85 C the booster share was 362 e
against 468 e. Both causes lie in the simulated extraction rather than the
circuit. They are given in the sections on the merged extraction and on the
pre_layout bound below, and the figures of this attempt were taken before
either was known.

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

Merged extraction
-----------------

Magic writes one transistor a gate finger, and tools/merge_fingers.py merges
the parallel fingers for speed. It wrote each group of N fingers as w = W
with ng = N. The kit's outer fringe capacitance is cfrw/ng, so a merged
device kept one finger's fringe for the whole device, and the 5040 um input
pair lost gate-drain capacitance. That capacitance is the path by which the
booster's noise reaches the input, so the merged core read low. enc_a at tt
and 27 C was 837 e on that merge (attempt 7).

Fix: each group is written as one finger (w = W/N, ng = 1) with m = N, and
the junction areas and perimeters are divided by N, so every per-finger term
of the model is kept. The kit's sg13_lv devices are subcircuit wrappers, so
m was checked on them first. In a throwaway ngspice deck at tt (not kept in
the project), a 10/0.2 um sg13_lv_nmos with m = 2 drew 1.07369 mA against
0.536846 mA with m = 1, and a sg13_lv_pmos of the same size 196.594 uA
against 98.2970 uA, both twice to six digits at a gate drive of 0.6 V and
1.2 V across the device. The netgen comparison that signoff sim makes of the
merged netlist against the schematic still matches uniquely.

In an ac run of the extracted xmin alone at tt (0.88 mA, gate at 0.347 V and
drain at 0.38 V as in the channel, again a deck not kept), its
gate-drain capacitance at 1 MHz is given below.

=================================  ========
Form                               Cgd (pF)
=================================  ========
ng = 504, pre_layout = 0 (old)     1.253
m = 504, pre_layout = 0 (new)      1.757
m = 504, pre_layout = 1            2.437
=================================  ========

The merged netlist was then run against Magic's own per-finger netlist
(build/extracted/csa_core.spice, left by `make extract`) through the
csa_core_netlist variable of the channel configuration::

    signoff sim signoff/channel.toml enc_a --corner tt --samples 0 -j 1 --out build/g1_merged
    signoff sim signoff/channel.toml enc_a --corner tt --samples 0 -j 2 \
        -D csa_core_netlist=build/extracted/csa_core.spice --out build/g1_fingers

The results are given below, with the CSA core extracted and every other
block from its schematic.

==============  ==============  ===============  ==========
Temperature     merged (e)      per finger (e)   difference
==============  ==============  ===============  ==========
27 C            879.78          879.80           0.002 %
85 C            968.99          969.01           0.002 %
==============  ==============  ===============  ==========

The two agree well within the 0.5 % allowed, and the booster's share at tt
and 27 C is 366 e on the merged netlist. The merged runs took 56 s of
processor time for both temperatures and the per-finger runs 618 s.

pre_layout bound
----------------

signoff writes pre_layout = 0 on every extracted MOS. The kit's model then
leaves out its gate-to-contact estimate (it shortens lov and dlq), on the
understanding that the extraction adds that coupling back. Magic's
capacitance extraction does not, so the extracted core's gate-drain
capacitance is low and its ENC reads low (1.76 pF against 2.44 pF for xmin in
the table of the previous section). The same merged extraction was run
again with pre_layout = 1 on every csa_core MOS, which counts the estimate in
full, by `make prelayout-bound` (tools/prelayout_bound.py,
runs/prelayout-bound.md). The target writes a copy of the merged netlist
under build/ and points the channel configuration's csa_core_netlist at it,
so no configuration in signoff/ changes. The record checks in every run's netlist
that all 17 csa_core devices carry the intended setting. The true figure
lies between the two runs. The figures at tt and at the worst points are
given below (``make prelayout-bound`` on commit 649d2d8, whose circuits are
those of the sign-off run, CSA core extracted, every other block from its
schematic).

=========================  ===============  ===============  ==================
Row                        pre_layout = 0   pre_layout = 1   where
=========================  ===============  ===============  ==================
enc_a                      878 e            951 e            tt, 27 C
enc_a                      1026 e           1110 e           fast_hot_low, 85 C
enc_b                      1673 e           1735 e           fast_hot_low, 85 C
CSA loop margin            61.2 deg         63.2 deg         slow_cold, 0 pF, B
=========================  ===============  ===============  ==================

The bound adds 71 to 84 e to enc_a and 51 to 63 e to enc_b. The CSA loop
margin holds 55 degrees on the bound at every corner, detector capacitance
and range, and its least value rises. The tool's handling stays listed in
signoff/pending as a 'tool:' row.

Floor at the design's own currents
----------------------------------

The constant-gm tail follows the corner. The floor record (`make enc-floor`,
runs/enc-floor.md, commit 9ed72c2) takes the tail, sink and load currents,
the input voltage and the fold voltage from the channel's own operating point
at every locked corner at 27 C and 85 C, and the peaking times from pulse_a
and pulse_b at the same points. The tail is 1.45 mA at slow_cold and 27 C,
1.76 mA at tt and 27 C, 2.53 mA at fast_hot and 85 C and 2.31 mA at
fast_hot_low and 85 C. The drawn sinks and loads are placed on the fold nodes
with the most degeneration that 1.14 V allows. Each takes its drawn drop plus
its idle margin above the 50 mV saturation row at fast_hot_low and 85 C, which
gives 172 ohm a sink and 192 ohm a load. The cascodes, the booster, the bias
lines, the reference filter and the later stages are left out.

The floor at 85 C, where both rows are worst, is given below with the figure
of the design from the sign-off run on the same circuit (CSA core extracted,
pre_layout = 0), in e.

==============  ========  ========  ========  ========
Corner          A floor   A design  B floor   B design
==============  ========  ========  ========  ========
tt              761       966       1250      1607
slow_cold       739       939       1226      1603
fast_hot        787       1004      1295      1618
fast_hot_low    794       1026      1307      1673
==============  ========  ========  ========  ========

At 27 C every floor is lower (675 to 729 e in range A, 1107 to 1190 e in
range B). By this record, enc_a is within reach of its floor at all eight
corner and temperature points, with 95 e of room at fast_hot_low and 85 C.
enc_b is within reach at seven of the eight, and its floor is 7 e over at
fast_hot_low and 85 C, which is within the error of the floor's method, so
neither row is shown out of reach. The earlier analysis, which found both
rows out of reach on a 1.72 mA ideal tail with no sinks or loads, does not
stand. Both rows stay in signoff/pending as unmet with their best figures,
1026 e and 1673 e at fast_hot_low and 85 C.

The room that the floor leaves is small. At fast_hot_low and 85 C it is 95 e
in range A, against a booster share of 445 e and about 250 e from the bias
lines and later stages in the design today, and there is none in range B.
Closing either row therefore needs the booster's share cut to a few tens of
electrons and the range-B later stages near the floor, and the loads
degenerated as assumed here.

The constant-gm tail is kept. With the tail, sink and load currents held at
their tt, 27 C values, as a bias flat over temperature would give, the floor
at fast_hot and 85 C rises from 787 e to 881 e in range A and from 1295 e to
1426 e in range B.
