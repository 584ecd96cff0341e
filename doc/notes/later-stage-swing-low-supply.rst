Later-stage swing at ff, 1.14 V and 85 C
========================================

Shaper1 and the biquad share one amplifier. An NMOS pair with long PMOS loads
(xm3) drives a PMOS output device (xm4) that pushes, and two NMOS sinks pull:
xm5 under the common-mode feedback and xm5p, whose gate follows d1 through a
capacitor. Each output leaves through a 0.3 kohm isolation resistor (xrsa,
xrsb). The common-mode feedback compares the mean of the outputs with vcm
(vdd/2).

Range A gives the largest pulse of the later stages, and at fast_hot_low
(ff, 1.14 V, 85 C, bcs passives) the bcs capacitors make it about 10 % larger
at the lowest supply. With the CSA linear there (CSA swing note, section 4),
nonlinearity_a stayed at 1.68 % against the limit of 1 %.

1 Saturation at the pulse peak
------------------------------

The margins below (vds less vdsat, in mV) were printed from a copy of the
linearity_a deck at the full-scale point, which saves the block outputs and
the operating point of every amplifier device over the transient. It was run
on commit 4751f05 at fast_hot_low, with the later stages from the schematic
and the core extracted. The copy is not kept in the project. Only the devices
that fall under 50 mV are listed.

========================== ========= ========= ==================
Device                     Idle      Peak      Output at the peak
========================== ========= ========= ==================
shaper1 xm4a (push)        302       -15       outp 0.794 V
shaper1 xm1a (pair)        140       -44       outp 0.794 V
biquad xm4a (push)         321       -161      outp 0.913 V
biquad xm1a (pair)         146       -54       outp 0.913 V
biquad xm5pb (sink)        382       -58       outn 0.252 V
biquad xm5b (sink)         340       -26       outn 0.252 V
========================== ========= ========= ==================

The outputs idle at 0.576 V. The rising output of shaper1 sees its PMOS leave
saturation first. The drive for it pulls d1a down by 0.12 V while the input
common mode rises by 56 mV, because the CSA drives one input network only, so
the pair's drain on that side reaches triode as well. The biquad swings
+0.34 V and -0.33 V and runs out at both ends. At the peak its PMOS carries
170 uA, twice its idle current, most of it into the driver's input resistor
and the bridge, and 40 mV of the headroom is lost in xrsa.

2 Attempts
----------

Attempt 1, not taken. The loads and the PMOS output devices of both blocks
were made twice as wide at the same current (shaper1 xm3 and xm4 at 96 um,
biquad xm3 at 72 um and xm4 at 72 um), so d1 idles about 90 mV higher and
xm4 needs less gate drive. The biquad's push-pull sinks went to 32 um with
their bias diode xmabd at 4 um. Shaper1 then stayed in saturation (xm4a
+18 mV, xm1a +57 mV at the peak), while the biquad's xm4a stayed at -160 mV
because its output now rose to 0.972 V. nonlinearity_a fell to 0.92 % at
fast_hot_low, but the wider loads add noise and raise the open-loop gain, so
enc_b rose by 13 e and sensitivity_a passed its upper limit at fast_hot
(figures in section 3).

Attempt 2, taken. Shaper1 gets a pull-up from vdd to its common-mode sense
node (xrcmu, 0.36 Mohm of rppd against the two 100 kohm sense resistors), so
its outputs idle at 0.519 V at fast_hot_low, 51 mV under vcm and 57 mV lower
than before. The rising output
and the pair's source both move down with them, while the falling output
keeps more than 60 mV of margin in range A. The shift is a ratio of rppd
resistors, so it follows vdd and not the passives corner. In the biquad only
the push-pull sinks were widened, to 32 um with xmabd at 4 um, at the same
current. No load was changed, so the noise and the open-loop gain stay as
they were. At the peak shaper1 keeps xm4a at +33 mV and xm1a at -3 mV. The
biquad's xm4a still leaves saturation (-155 mV at 0.906 V) and its sinks
reach -52 mV at 0.217 V, so most of what is left of nonlinearity_a comes from
the biquad.

The biquad's swing is left as it is. Moving part of its range-A gain into
the driver would lower it, and is not part of this change.

3 Results
---------

Every figure below is from ``signoff sim`` on the working tree of attempt 2
(commit 4751f05 with the changes above), with the later stages and the bias
cells from the schematic and the core extracted, and ENC at 85 C. The before
column gives linearity_a at fast_hot_low from the same command on commit
4751f05 and ENC from the CSA swing note (commit 1344546). Attempt 1 was run
the same way. The ENC figures of attempt 2 were taken from the bench's own
post command, rerun on the saved simulation outputs, because the first post
run missed the project's Python environment. sensitivity_a at slow_cold
before is the figure of the CSA swing note. Rows marked not run were not
simulated for this note.

============================ ============== ========= ========= =========
Row                          Corner         Before    Attempt 1 Attempt 2
============================ ============== ========= ========= =========
nonlinearity_a (%)           fast_hot_low   1.68      0.92      0.87
nonlinearity_a (%)           fast_hot       not run   0.32      0.27
nonlinearity_a (%)           tt             not run   0.22      0.16
nonlinearity_a (%)           slow_cold      not run   0.41      0.25
sensitivity_a (mV/fC)        fast_hot_low   10.08     10.76     10.35
sensitivity_a (mV/fC)        fast_hot       not run   11.28     10.89
sensitivity_a (mV/fC)        tt             not run   10.28     9.95
sensitivity_a (mV/fC)        slow_cold      8.97      9.32      8.999
nonlinearity_b (%)           fast_hot_low   0.48      not run   0.26
nonlinearity_b (%)           fast_hot       not run   not run   0.07
nonlinearity_b (%)           tt             not run   not run   0.02
nonlinearity_b (%)           slow_cold      not run   not run   0.09
enc_a at 85 C (e)            fast_hot_low   1025.5    1028.7    1025.6
enc_a at 85 C (e)            fast_hot       1002.4    1005.5    1002.4
enc_b at 85 C (e)            fast_hot_low   1648.4    1660.9    1647.7
enc_b at 85 C (e)            fast_hot       1603.5    1616.3    1602.9
============================ ============== ========= ========= =========

The pulse rows of attempt 2 (pulse_a and pulse_b at the nominal of each
corner, without the mismatch samples at tt) are given below.

============== ============ ============= ============ =============
Corner         Peaking A    Undershoot A  Peaking B    Undershoot B
============== ============ ============= ============ =============
tt             161.1 ns     0.67 %        293.1 ns     0.71 %
slow_cold      190.4 ns     0.53 %        350.7 ns     0.63 %
fast_hot       136.4 ns     0.92 %        243.0 ns     0.82 %
fast_hot_low   140.9 ns     0.98 %        250.9 ns     0.93 %
============== ============ ============= ============ =============

The least phase margin of loop_shaper1 over its differential, common-mode
and follower loops in both ranges and polarities is 61.1 deg at tt,
62.4 deg at slow_cold, 58.6 deg at fast_hot and 57.9 deg at fast_hot_low.
That of loop_biquad is 107.4 deg, 107.1 deg, 105.6 deg and 105.4 deg at the
same corners. At tt the later stages draw 0.835 mA (stage_current bench,
0.8405 mA before), and the power bench gives 3.919 mW in the worst mode
(range A, positive charge), against 3.925 mW before.

sensitivity_a at slow_cold rose from 8.97 mV/fC to 8.999 mV/fC, which is
still 1 uV/fC under its lower limit of 9 mV/fC, so that row stays missed.
