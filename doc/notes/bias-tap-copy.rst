Positive-charge tap from a copy of the beta-multiplier diode
============================================================

Seen in the saturation-margin bench while moving the CSA reference taps off
the supply divider. A drop of 5 uA through 54 kohm below vdd came out at
0.59 V instead of 0.27 V at tt, and a stacked copy still gave 0.62 V at
fast_hot.

Cause: the copy of the weak-inversion diode xmn1 (1 um long) sat at 0.6 V
drain voltage against the diode's 0.3 V. Drain-induced barrier lowering in
weak inversion roughly doubled its current, and more so at ff and 85 C.

Fix: a PMOS unit of the bias mirror feeds a 4 um long NMOS diode, and a 4 um
long copy of it sinks the tap current through rppd.
