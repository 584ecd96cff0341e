Implant gaps between PMOS units
===============================

Seen in the first DRC run of the drawn CSA core: 292 pSD.b errors (pSD space
at least 0.31 um) along every PMOS row.

Cause: each unit PCell draws its own pSD 0.18 um past its Activ, and the units
sit 0.5 um apart, which leaves a 0.14 um slot of pSD between neighbours.

Fix: the script draws one pSD rectangle over each run of PMOS units between two
taps, so the slots are filled. The taps themselves stay outside it.
