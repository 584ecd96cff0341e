Driver noise after the shaping
==============================

Seen in the first driver on its own .noise run. The driver sat after every
shaping pole, so its output noise (82 nV/rtHz differential, flat to about
40 MHz) reached the output unfiltered: 582 uV rms, about 370 e in range A and
1840 e in range B.

Cause: with four poles ahead of it, nothing limited the noise bandwidth of the
last stage.

Fix: the driver became the last shaping pole, with a range-switched cap_cmim
across each feedback resistor, and its resistors were scaled to 4.9 kohm and
10 kohm. The second pole of shaper1 was removed to keep four poles. The driver
then gave 92 uV in range A and 79 uV in range B (tt, 100 Hz to 1 GHz).
