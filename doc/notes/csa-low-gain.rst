CSA open-loop gain and Miller input capacitance
===============================================

Seen in the first cut of csa_core. The open-loop gain was 470 (53 dB) at
10 kHz, the step for 100 fC in range A was 0.157 V instead of 0.198 V, and the
effective input capacitance at 1 MHz was 17.5 pF against 4.5 pF.

Cause: the sg13_lv NMOS cascode reaches an intrinsic gain of only 11 to 20 with
0.25 V across it, and the short input pair has about 3.8 kohm of output
resistance. The folding node was therefore a high impedance, and the pair's
gate-drain capacitance was multiplied by the gain to it.

Fix: each folding node has its own small PMOS-input booster amplifier that
holds it on a reference following the sink drop, and the sink degeneration was
cut to 0.2 V to give the boosters headroom. The gain rose to 76 dB and the
input capacitance to about 3.1 pF at 1 MHz. A first booster wired with the
wrong sign latched the cascode gate at 0 V. A booster shared by both sides cut
the output resistance to 90 kohm, so each side has its own. Each booster output
carries 1 pF, because the booster loops rang near 70 to 100 MHz and left only
33 to 45 degrees in range A.
