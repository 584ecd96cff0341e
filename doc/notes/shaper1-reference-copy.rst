Pole-zero copy network on the filtered reference
================================================

The copy of the pole-zero network on the second input of shaper1 needs 0.5 uA
(range A) to 2.7 uA (range B) of DC. The CSA reference sits behind a 15 Mohm
filter, which cannot carry it without moving the reference.

Fix: a local unity-gain follower of the reference drives the copy resistors,
and the copy capacitors go to vss so that the input common-mode step does not
couple into the reference. At slow_cold, range B, the follower is 21 mV off
(47 mV with a 5 uA tail, 21 mV with 20 uA).

The one-stage follower described here was later replaced by a two-stage
follower, because it could not sink the copy network's current at fast_hot
(note on the copy follower offset).
