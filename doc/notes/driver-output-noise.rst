Driver output-stage noise and offsets
=====================================

Four failures were met while the driver became the last shaping pole.

The output stage gave 112 uV of noise above 100 MHz, because the Miller loop
held its output impedance near 1/gm up to about 1 GHz. A 12 pF shunt on each
output and a larger Miller capacitor fixed it.

Bias-line noise appeared differentially, because the baseline current runs the
two output stages at different currents. An RC low-pass on the mirror gates
fixed it.

The common mode was 20 mV off, because the common-mode feedback tails ran near
triode. The common-mode pair now has the current density of the input pair,
with a dummy diode. About 10 mV remains at tt and 25 mV at fast_hot.

At 1 kHz, 75 % of the 1/f noise came from the PMOS loads. They are now
56 um by 3 um.
