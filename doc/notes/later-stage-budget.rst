Current and noise of the later stages
=====================================

Shaper1, the biquad and the driver share 0.75 mA to 0.85 mA. The first build
took 0.965 mA (stage_current bench, tt), most of it in the driver, whose pair
ran at 280 uA and its common-mode amplifier at 80 uA. The driver pair now runs
at 180 uA with 86 Ohm of source degeneration a side, so its gm and loop stay
as before and it still has twice the current that slewing the Miller
capacitors needs. Its common-mode amplifier runs at 40 uA with 43 kOhm between
its tails, which keeps that loop's gain. The loads of the shaper1 and biquad
amplifiers went from L = 1 um to 2 um at the same current, which lowered their
share of the range-B noise by a fifth.

The lower driver current costs linearity. nonlinearity_a rose from under
0.26 % to 0.46 % at slow_cold and 0.42 % at fast_hot (linearity_a bench), and
the pile-up error of two range-B hits 2 us apart from 0.73 % to 0.89 % at tt
(pileup bench). Both stay inside their limits.

The supply current of each stage, from the stage_current bench at tt, is given
below. The 10 uA that the bias cell sends to each stage is counted in the bias
cell.

======== ============ ============
Stage    First build  Now
======== ============ ============
shaper1  250 uA       260 uA
biquad   214 uA       210 uA
driver   501 uA       371 uA
Total    0.965 mA     0.841 mA
======== ============ ============

Shaper1 carries 10 uA more than before, because its reference follower gained
a second stage.

The ENC shares of the later stages (enc_a and enc_b breakdowns, .noise
estimate on the schematic) are given below in electrons.

======== ============ ============ ===================== =====================
Stage    Range A, tt  Range B, tt  Range A, fast_hot 85  Range B, fast_hot 85
======== ============ ============ ===================== =====================
shaper1  169          518          187                   570
biquad   104          363          109                   378
driver   59           253          62                    266
======== ============ ============ ===================== =====================

The later stages come to about 700 e in range B at fast_hot and 85 C, against a
budget of 300 e. At tt the largest range-B sources are R1 of shaper1 (282 e
for the pair), the shaper1 input pair (231 e), the shaper1 loads (220 e), the
pole-zero resistor with its copy (about 210 e), the biquad input pair (201 e)
and loads (192 e), and the biquad resistors Rb (144 e) and Ra (120 e). Every
one of them is set by the range-B weight of the later stages, 3.65 times that
of range A, because the CSA gain is five times lower there. R1 can only grow
with the shaper1 gain, and shaper1 already swings 0.25 V a side at range-B
full scale, so the gain can rise by about a quarter before it reaches the
0.31 V per side that the chain allows.

The shaper1 and biquad amplifiers are one topology with different pair,
tail and output sizes (pair 96 um and 48 um, tail 100 uA and 60 uA), so they
stay in their own cells.
