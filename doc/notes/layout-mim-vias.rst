Via stacks to the MIM plates
============================

Seen in the first DRC run of the drawn CSA core: M3.d and M4.d errors (Metal3
and Metal4 area at least 0.144 um2) at the four via stacks that take the MIM
plates down to the Metal2 tracks.

Cause: a via_stack PCell of two by one vias leaves Metal3 and Metal4 pads of
about 0.14 um2.

Fix: the plates use via stacks of two by two vias.
