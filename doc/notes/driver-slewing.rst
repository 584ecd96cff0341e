Driver slewing at full scale
============================

Seen by the review of the built design in linearity_a at slow_cold. Between
50 fC and 100 fC the gain of the CSA, shaper1 and biquad held within 0.5 %,
while the driver lost 2.5 %. nonlinearity_a was 0.991 % at slow_cold and
1.67 % at ss with bcs passives at -20 C.

Cause: the output slewed at 5 V/us, so each 8 pF Miller capacitor needed
43 uA, while the input pair had a 95 uA tail. One side of the pair fell to
2.4 uA and the summing nodes moved by 124 mV.

Fix: the pair runs at 280 uA with 0.23 kohm of rppd source degeneration a side,
which keeps its gm, and so the loop, as before. The loads and the common-mode
diode were doubled with it, and the common-mode amplifier's current too, which
kept the common-mode loop at 49 to 51 degrees. nonlinearity_a at slow_cold is
now under 0.25 %, and the range-A gain that had been lowered in the biquad to
avoid the compression was restored.
