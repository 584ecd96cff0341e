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
its outputs idle 57 mV under vcm at fast_hot_low (0.519 V). The rising output
and the pair's source both move down with them, while the falling output
keeps more than 60 mV of margin in range A. The shift is a ratio of rppd
resistors, so it follows vdd and not the passives corner. In the biquad only
the push-pull sinks were widened, to 32 um with xmabd at 4 um, at the same
current. No load was changed, so the noise and the open-loop gain stay as
they were. At the peak shaper1 keeps xm4a at +33 mV and xm1a at -3 mV. The
biquad's xm4a still leaves saturation (-155 mV at 0.906 V) and its sinks
reach -52 mV at 0.217 V, so most of what is left of nonlinearity_a comes from
the biquad.

3 Results
---------

RESULTS
