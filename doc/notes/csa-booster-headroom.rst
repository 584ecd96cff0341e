CSA booster headroom at low supply and 85 C
===========================================

Seen in the saturation-margin bench at ff, 1.14 V and 85 C. The booster tail
had 8 mV of margin and the booster input device on the folding node 14 mV.

Cause: the stack from vdd to the folding node holds the booster tail, the
booster input device and, below the booster output, the NMOS cascode's Vgs.
At 85 C the folding-node reference (a bias current through rppd) rises to
0.47 V, so 0.67 V remains for two saturation voltages of 0.19 and 0.23 V, the
cascode Vgs and both margins.

Fix: the folding sinks drop 0.18 V instead of 0.2 V and the NMOS cascodes
are twice as wide (800 um, weak inversion, lower Vgs). The booster input
devices were later moved to weak inversion for less noise (180/1.5 um), with
their body on vdd, so that the body effect and not the inversion level gives
them the Vsg that clears the cascode's Vgs. Their saturation voltage falls
with the inversion level, which frees the room. Every core device keeps
51 mV or more at ff, 1.14 V and 85 C.
