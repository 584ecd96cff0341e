Wire estimates in the drawn schematic
=====================================

Seen in the first sign-off run of the drawn CSA core: LVS refused the schematic
because it held ideal capacitors (Cw_x, Cw_foldx, Cw_foldm, Cw_ncasx, Cw_out),
which cannot be drawn.

Fix: the wire-estimate capacitors left the schematic of csa_core. The channel
configuration simulates the extraction of the core, whose wiring capacitance
replaces them.
