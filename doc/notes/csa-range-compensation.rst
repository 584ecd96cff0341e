CSA rise time in range A
========================

Seen with the gain-boosted csa_core in the chain. With one 12 pF compensation
capacitor the step rose in 83 ns (10 to 90 %) in range A, against a planned
12 to 20 ns, which made the peaking time far too long.

Cause: range B at 0 pF feeds back 0.45 of the output and needs 12 pF for its
phase margin, while range A at 18.5 pF feeds back only 0.023, so the same
capacitor makes range A slow.

Fix: csa_core keeps 3.7 pF on the cascode node x, which range A at 0 pF sets,
and the feedback network adds 8.3 pF in range B through an NMOS switch at the
capacitor's vss plate. The range-A rise became 36 ns, and loop_csa gave 69 to
89 degrees in range A and 63 to 82 degrees in range B at tt. The core's part
was later trimmed to 3.3 pF, when the quieter booster slowed the rise again.
