Start-up bench that could not fail
==================================

The first startup bench ramped the supply and checked that the bias current
arrived. It passed with the start-up transistor removed too, because leakage
alone starts the beta-multiplier in a slow ramp.

Fix: the bench holds a second copy of the bias cell at zero current through
the operating point (.ic) on a steady supply and requires it to reach 5 uA
within 0.5 us. Without the start-up device this fails at tt and slow_cold. At
fast_hot, leakage alone starts the cell within 0.5 us, so there the bench
cannot show that the device is needed.
