CSA loop unstable without compensation
======================================

Seen in the first cut of csa_core, in loop_csa at tt. Without a compensation
capacitor the CSA loop crossed at about 220 MHz with 18 to 23 degrees of phase
margin. Range B at 0 pF detector capacitance is the binding case, because the
feedback fraction Cf/(Cf + Cin) is about 0.45 there.

Cause: the only pole below the follower and folding-node poles was the
high-impedance cascode node with its own parasitics.

Fix: a MIM capacitor on the cascode node sets the dominant pole. A MIM was
chosen over a MOS capacitor because the node swings 0.3 V.
