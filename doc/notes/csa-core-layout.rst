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
below with the fingers of one unit.

======== ================================ ======== ======================= ====
Row      Devices                          Unit     Pattern                 Well
======== ================================ ======== ======================= ====
caps     xccx1, xccomp, xccx2             1        side by side            none
degen    xrsx, xrsm                       1        side by side            none
sink     xmsx, xmsm (two rows)            3        ABBA over BAAB          none
cascode  xmcx, xmcm                       4        ABBA                    none
         xmfol, xmfs                      4        in sequence             none
         xmax3, xmax4                     1        ABBA                    none
pair     xmin, xmref (six rows)           6        ABBA over BAAB, thrice  tail
tail     xmtail                           5        in sequence             vdd
boost    xmatx                            3        in sequence             vdd
         xmax1, xmax2                     3        ABBA                    vdd
load     xmlm, xmlx                       4        ABBA                    vdd
         xmkx                             4        in sequence             vdd
======== ================================ ======== ======================= ====

The input pair has 504 fingers a device. With ABBA over BAAB every row needs
an even number of units of each device, which four or eight rows never give,
so the pair fills six rows of 14 units of each device. Each sink has 222
fingers, which split over two rows only into an odd number of units (37 units
of 3 fingers a row). Each sink row is therefore ABBA repeated 18 times and
closed by AB, and the row above is BAAB repeated and closed by BA. The two
closing pairs mirror each other, and the taps fall at the same places in both
rows, so both sinks have exactly the same centroid near the middle of the rows
and the same number of units in each row. Three rows of 2-finger units would
give 74 unit positions a row with an odd sum, so the two sinks could not share
one centroid.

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
split into units, or the units do not split evenly over the rows. A pattern
that runs out of units of one device part way places the rest in order, which
gives the closing AB of the sink rows.

A MIM device may not exceed 5625 um2 (MIM.g), about 8.4 pF. A larger
capacitor must be split into parallel cap_cmim instances in the schematic
(xccx1 and xccx2 of 57.7 um by 57.7 um), and the script refuses a single one.

The planted layout fault (tests/faults/pair_well_net.patch) holds one line of
the row table as context, so it must be made again when that line changes.

4 Results
---------

The results below come from ``signoff run signoff/csa_core.toml -j 2``, which
ended SIGNOFF PASS in 1 min 0 s. The cell was extracted first with ``make
extract``, whose merge step gave 2131 fingers as 17 devices (113 of the
fingers are dummies). They hold for the sizes of the schematic at 0b47277.

============================== =============================================
Check                          Result
============================== =============================================
DRC, the PDK's KLayout decks   0 errors
LVS, Magic and netgen          match, 22 devices and 12 ports
Extraction                     capacitance only, 5101 fF of wiring in all
Area                           115671 um2 (328.3 um by 352.4 um)
Planted well-net fault         caught by LVS
============================== =============================================

The CSA loop phase margin was measured by loop_csa in that run on the
extracted core with its fingers merged, with bias, csa_bias and shaper1 from
their schematics. It is given below in degrees for range A (0) and range B
(1). The limit is 55 degrees.

=========== ============= ============= ============== ==============
Corner      0 pF, A       0 pF, B       40 pF, A       40 pF, B
=========== ============= ============= ============== ==============
tt          66.6          60.0          93.1           82.3
slow_cold   61.6          59.4          90.6           80.7
fast_hot    73.5          60.6          94.7           84.3
=========== ============= ============= ============== ==============

The schematic, without wire estimates, gave 80.5, 65.9, 94.8 and 82.4 degrees
at tt (``signoff sim signoff/csa_core.toml loop_csa --corner tt --schematic
-j 1``), so the drawn wiring costs 14 degrees in range A and 6 degrees in
range B at 0 pF. The largest wiring loads are on tail (1.9 pF), foldx
(1.3 pF) and foldm (1.1 pF), which carry the drains and sources of the six
pair rows and the sink and cascode rows. Less wiring on the folding nodes is
the first place to look if the margin must grow.

Magic writes the body of each rppd resistor as a net of its own, with about
55 fF to vss, so that capacitance is not on sx or sm in the extraction.

5 Channel figures
-----------------

The figures below come from ``signoff sim signoff/channel.toml loop_csa enc_a
enc_b pulse_a --corner tt -j 2`` on the extracted core with its fingers
merged and the other blocks from their schematics. The command took
6 min 13 s of wall time and 12 min 5 s of CPU time.

============================== ============ ============ ============
Figure                         27 C         85 C         Limit
============================== ============ ============ ============
ENC, range A                   848 e        935 e        at most 800 e
ENC, range B                   1403 e       1575 e       at most 1300 e
Peaking time, range A          151.8 ns                  128 to 192 ns
Undershoot, range A            0.62 %                    at most 2 %
Loop phase margin, worst       60.0 deg                  at least 55 deg
============================== ============ ============ ============

The ENC rows are still missed and stay in the pending list.

The same benches on the schematic of csa_core (``signoff sim
signoff/channel.toml enc_a enc_b --corner tt --schematic -j 2``) gave 909 e and
999 e in range A and 1443 e and 1620 e in range B, at 27 C and 85 C. The
extracted core is lower mainly in its own share (731 e against 798 e in range
A at 27 C). The cause of that difference was not looked into.
