CSA reference for negative charge at -20 C
==========================================

Seen in the saturation-margin bench at slow_cold with pol = 0. With the
negative-charge tap made of a unit current through 116 kohm (0.58 V at tt, a
copy of the folding-node reference plus 0.19 V), the follower sink had 0.11 V
across it, 16 mV under its saturation voltage.

Cause: the tap falls with the bias current to 0.49 V at -20 C, while the
follower's Vgs rises to 0.38 V there, so the CSA output and vref sank to
0.11 V. At 85 C the same tap would have to rise faster than the bias current
to keep the NMOS cascode above the folding node.

Fix: vref itself is the unit current through 74 kohm (the tap adds a copy of
the replica follower's Vgs), so x idles one follower Vgs above a fixed
current-times-rppd level. The follower's Vgs supplies the extra height at
-20 C and gives way at 85 C. The follower sink is now 0.5 um long and in weak
inversion, for a lower saturation voltage.
