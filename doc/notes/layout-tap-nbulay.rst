Buried layer of the well taps
=============================

Seen in the first DRC run of the drawn CSA core: 16 NBL.a errors (nBuLay width
at least 1 um) at the ends of the PMOS rows.

Cause: the ntap1 PCell draws its own nBuLay 0.24 um around its Activ, and the
deck also derives nBuLay from every NWell, shrunk by 1 um from its edge. With
the row's NWell only 0.31 um past the tap, the tap's square stuck out of the
derived layer by a strip 0.93 um wide.

Fix: the NWell of each PMOS row is drawn 1.5 um past its devices and taps, so
the derived layer covers the tap's square.
