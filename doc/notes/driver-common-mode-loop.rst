Driver common-mode loop margin
==============================

Seen in loop_driver. The common-mode loop had 41 degrees, and 28 to 47 degrees
again after the differential loop was made faster.

Cause: the 100 kohm output sense resistors with the gate capacitance of the
common-mode amplifier made a pole near 12 MHz, and the feedback diode added
another.

Fix: bypass capacitors on the sense node (150 fF, later 1 pF), a 20 uA
feedback diode and 30 kohm degeneration between the split tails of the
common-mode amplifier, which halves its loop gain. The loop now has 58 to 61
degrees.
