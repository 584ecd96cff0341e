Run time of the extracted CSA core
==================================

Seen when enc_a and pulse_a were run at tt with csa_core taken from its
extraction instead of its schematic (``signoff sim signoff/channel.toml enc_a
pulse_a --corner tt --samples 0 -j 2``). The table below gives the time of the
whole command.

=========================================== ============ ============
csa_core netlist                            wall time    CPU time
=========================================== ============ ============
schematic, 18 transistors                   1 min 4 s    1 min 36 s
Magic's extraction, 1058 transistors        9 min 25 s   13 min 25 s
extraction with parallel fingers merged     1 min 5 s    1 min 34 s
=========================================== ============ ============

Cause: Magic writes one transistor for every gate finger, so the core grows
from 18 instances to 1058, and every bench that holds the core runs about 8
times longer. The final core, with about 5000 um a device in the input pair,
will have about twice as many fingers.

The third line comes from a scratch copy of the project in which the fingers
that share drain, gate, source, body and length were merged into one instance
(w and the junction areas summed, ng the number of fingers, shorted dummies
dropped) and given to the sign-off as the cell's own extracted netlist, which
it accepted as matching the schematic. It gave an ENC 1.2 % above the
unmerged extraction at tt, 27 C (960 e against 949 e). This reduction is not
part of the project yet, so the channel configuration still simulates the
schematic of csa_core.
