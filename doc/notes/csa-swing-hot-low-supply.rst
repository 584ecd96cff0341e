CSA swing at ff, 1.14 V and 85 C
================================

Seen in linearity_a at the crossing ff, 1.14 V, 85 C after the core resize:
1.15 % nonlinearity with 0.14 mA in each cascode branch and 1.42 % with the
final 0.2 mA, against 0.48 % for the first build. Every core device still
keeps more than 50 mV above saturation at idle there. The pile-up bench at
fast_hot gives 2.1 % for the same reason in range B, where x falls onto the
NMOS cascode's floor.

Cause: the bias current of the beta multiplier is 1.41 times its tt value at
fast_hot (14.3 uA against 10.1 uA in the startup bench), so every drop made
of a bias current through rppd grows by about 1.28 times. The load mirror
then takes 0.29 V and the folding node sits near 0.44 V, and with the two
cascodes' saturation voltages only about 0.13 V of the 0.22 V range-A step
fits on x at 1.14 V. At 1.32 V (fast_hot) the same step fits.

Fix: none yet. The drops would have to follow the devices' saturation
voltages rather than the bias current, which is a change of the bias cell's
core and of the CSA replicas. The case stays listed as open.

With the core drawn and extracted, the crossing run (runs/crossings.md) gives
2.52 % (A) and 6.05 % (B) at ff, 1.14 V, 85 C, 1.37 % (A) at ss, wcs, 1.14 V,
85 C and 1.17 % (A) at ss, bcs, -20 C. The locked corners are met.

The corner ff, 1.14 V, 85 C with bcs passives is now locked as fast_hot_low.
The sign-off run on commit 1ee0629 gives 2.11 % (A) and 6.42 % (B) there, with
the merged extraction of one finger's width with m and the power cut, and the
model's peak error reaches 17.0 %, because the transistors' full-scale pulse
is compressed while the model is linear up to the CSA's clip levels. The
crossing run on commit 649d2d8 gives 1.16 % (A) and a saturation margin of
38.4 mV at ss, wcs, 1.14 V, 85 C. All three rows stay listed in
signoff/pending until the bias lines make the drops track.
