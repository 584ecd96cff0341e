Follower pole with the pole-zero capacitor
==========================================

Seen in loop_csa, range B, with the pole-zero network of shaper1 on the CSA
output. The loop had a negative phase margin.

Cause: the source follower inside the loop drove the 10 pF pole-zero capacitor
of range B directly, which put a pole near the loop crossover.

Fix: the feedback network is taken from the follower source, and a 500 ohm rppd
resistor isolates the pole-zero capacitor from it. The cascode branch current
was raised to 0.2 mA to lift the folding-node pole.

The power cut of the note on power in both polarities later lowered the
folding sinks by 27 uA each, so the cascode branches carry 0.150 mA for
negative and 0.165 mA for positive charge at tt. The least CSA loop margin on
the extracted core is 61.2 degrees after it (slow_cold, range B, 0 pF,
``signoff run`` on commit 9ed72c2).
