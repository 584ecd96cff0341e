Wire estimates in the drawn schematic
=====================================

Seen in the first sign-off run of the drawn CSA core: LVS refused the schematic
because it held ideal capacitors (Cw_x, Cw_foldx, Cw_foldm, Cw_ncasx, Cw_out),
which cannot be drawn.

Fix: the wire-estimate capacitors left the schematic of csa_core. The csa_core
configuration simulates the extraction, whose wiring capacitance replaces
them. The channel configuration still simulates the schematic of csa_core,
now without wire estimates, because the extraction slows its benches about
eight times (Run time of the extracted CSA core).
