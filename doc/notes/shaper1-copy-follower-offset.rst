Offset of the pole-zero copy follower
=====================================

The copy of the pole-zero network on the second input of shaper1 sinks its DC
current into refb, because the shaper1 outputs sit at vcm and the CSA
reference is below it in every mode. The one-stage follower had its output on
the drain of its mirror, near 0.15 V to 0.41 V, where the mirror device sat in
triode. The copy was 16.5 mV above the CSA reference in range B with negative
charge at fast_hot, and the baseline moved by about twice that, 3.8 mV inside
the SAR window (window bench, fast_hot, before the change).

Fix: a second stage, an NMOS sink on rbo with a 10 uA PMOS source, Miller
compensated through 10 kOhm and 3 pF. The feedback now goes to the diode side
of the first stage. The copy holds within 3.1 mV at every corner and mode,
and the follower loop keeps 57 degrees or more.
