CSA booster speed against the CSA loop
======================================

Seen twice while resizing the CSA core, once in each direction.

With 6 pF on the booster output and 40/1.4 um booster inputs, the booster's
gm over its load was near 8 MHz, close to the range-A loop crossover with the
18.5 pF detector. The gain-boost doublet settled slowly, the CSA step crept up
for about 100 ns, and linearity_a at tt gave 9.22 mV/fC against 9.80 mV/fC
before the resize, with peaking at 163.3 ns. A 2 pF capacitor gave 9.67 mV/fC
and 157.3 ns.

After the booster inputs were widened to 180 um in weak inversion (for less
noise), its gm tripled and the 2 pF capacitor put the doublet near the range-B
crossover at 0 pF. loop_csa then gave 46.5 to 48.1 degrees in range B at
0 pF, and peaking_a at fast_hot fell to 127.7 ns.

Fix: 10 pF on the booster output. Range B at 0 pF gave 59.7, 60.9 and
60.3 degrees at slow_cold, tt and fast_hot, and linearity_a at tt
9.82 mV/fC. With the cascode branches later raised from 0.14 to 0.2 mA the
same loop gave 62.3, 64.7 and 65.6 degrees, and linearity_a at tt
9.71 mV/fC.
