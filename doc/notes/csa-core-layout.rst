Drawn CSA core
==============

1 Design
--------

csa_core is drawn by ``layout/csa_core.py``, a KLayout script that places the
PDK's PCells (library SG13_dev) and wires them with rectangles and via stacks.
``make gds`` runs it and writes ``build/gds/csa_core.gds``, which is not
committed. The cell is one flat top cell named csa_core with PCell instances
below it.

The devices are placed in rows from the bottom up. Each MOS device is split
into unit PCells of a few fingers, and the units of matched devices are
interleaved in the order given by the row's pattern. The rows are listed
below.

======== ================================ ======================= ========
Row      Devices                          Pattern                 Well
======== ================================ ======================= ========
caps     xccx, xccomp                     side by side            none
degen    xrsx, xrsm                       side by side            none
sink     xmsx, xmsm (two rows)            ABBA over BAAB          none
cascode  xmcx, xmcm                       ABBA                    none
output   xmfol, xmfs, xmax3, xmax4        in sequence, ABBA       none
pair     xmin, xmref (four rows)          ABBA over BAAB, twice   tail
tail     xmtail, xmatx                    in sequence             vdd
boost    xmax1, xmax2                     ABBA                    atx
load     xmlm, xmlx                       ABBA                    vdd
cascode  xmkm, xmkx                       ABBA                    vdd
======== ================================ ======================= ========

Every MOS row has a dummy unit at each end, whose gate, source and drain are
all tied to the row's dummy net, so LVS drops it as a shorted device. Well
and substrate taps start and end every MOS row and are repeated between
pattern groups at most 30 um apart (latch-up rules LU.a and LU.b). A tap never
splits a group, so each ABBA group keeps its own centroid and the input pair
stays common-centroid in both directions.

2 Wiring
--------

Each row has Metal2 tracks below it for sources, drains and resistor or
capacitor bottom terminals, and above it for gates and top terminals, one
track for each net of the row. Every finger strip is extended down on Metal1
to its track, and every unit's gate bar (GatPoly over the poly ends) has one
contact and a Metal1 stub up to its gate track. A channel at the left holds
one vertical Metal3 trunk for each net, joined to every track of that net by a
via stack. The MIM bottom plates reach their track on Metal5 and the top
plates on TopMetal1. Every port carries a text label on Metal2 (10/25) on its
lowest track. The substrate has one net, vss.

3 New sizes
-----------

Every device is one line of the table DEVICES at the top of the script, with
its nets in the order of the schematic's instance line and its sizes, which
must equal the schematic's. The row table (ROWS) gives each row its well net, dummy net and
segments. A segment names its devices by letter in a pattern and the fingers
of one unit PCell. A device's units are shared evenly among the rows that
name it, so the script stops with a message when a finger count does not
split into units, or the units do not split evenly over the rows. With ABBA
over BAAB, a device needs an even number of units in each row. An input pair
of 400 fingers at 2 fingers a unit fits four rows.

A MIM device may not exceed 5625 um2 (MIM.g), about 8.4 pF. A larger
capacitor must be split into parallel cap_cmim instances in the schematic,
and the script refuses a single one.

The planted layout fault (tests/faults/pair_well_net.patch) holds one line of
the row table as context, so it must be made again when that line changes.

4 Results
---------

The results below come from ``signoff run signoff/csa_core.toml -j 1`` at
commit 6bfe12d, which ended SIGNOFF PASS in 17 min 54 s on one core (an
earlier run at f938de0 gave the same figures). They hold for the sizes of the
schematic in that commit.

============================== =============================================
Check                          Result
============================== =============================================
DRC, the PDK's KLayout decks   0 errors
LVS, Magic and netgen          match
Extraction                     capacitance only, 2688 fF of wiring in all
Area                           86371 um2 (249.9 um by 345.7 um)
Planted well-net fault         caught by LVS
============================== =============================================

The CSA loop phase margin was measured by loop_csa on the extracted core,
with bias, csa_bias and shaper1 from their schematics. It is given below in
degrees for range A (0) and range B (1).

=========== ============= ============= ============== ==============
Corner      0 pF, A       0 pF, B       40 pF, A       40 pF, B
=========== ============= ============= ============== ==============
tt          67.8          63.3          91.0           84.4
slow_cold   66.2          61.8          89.7           82.6
fast_hot    68.9          63.2          91.6           85.5
=========== ============= ============= ============== ==============

The schematic of the same commit, without wire estimates, gave 69.8, 66.2,
91.5 and 84.9 degrees at tt (``signoff sim signoff/csa_core.toml loop_csa
--corner tt --schematic``), so the drawn wiring costs about 2 to 3 degrees at
0 pF.

Magic writes the body of each rppd resistor as a net of its own, with about
36 fF to vss, so that capacitance is not on sx or sm in the extraction.

A trial copy of the script at sizes near the final core (input pair of 5000 um
at L 0.2 um and 400 fingers a device in four rows, tail of 1440 um, sinks of
960 um, one MIM of 75 um by 75 um) gave 0 DRC errors and an LVS match in 47 s
against a schematic edited to the same sizes. The trial was not simulated.
