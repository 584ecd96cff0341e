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

The same follower Vgs is 0.1 V higher at ss than at ff, so at ss, wcs,
1.14 V, 85 C this tap put x 149 mV above the NMOS cascode's floor and left
the PMOS cascode 38 mV. The tap now has xrtnp across xrtapn (42 kohm in all)
and sets only the follower sink's floor, and a second tap with its own
replica follower sets the cascode's floor. The note on CSA swing at ff,
1.14 V and 85 C gives the design (section 2) and the idle levels
(section 3).
