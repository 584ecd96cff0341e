Loop margin held to the schematic
=================================

Seen in the first whole run of the csa_core configuration. DRC, LVS and the
extraction passed, loop_csa ran on the extracted core at every corner, and
the phase-margin row still failed with "bias, shaper1, csa_bias has no layout
yet; met on the schematic".

Cause: the configuration listed the undrawn blocks of the loop testbench
(bias, csa_bias, shaper1) as cells beside csa_core. A configuration of kind
analog judges a row on the extracted layout only when every listed cell has
one.

Fix: csa_core is the only cell of the configuration, and the three undrawn
blocks are given to every simulation as SPICE includes of their schematics.
The margins did not change.
