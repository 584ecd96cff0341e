* ==============================================================================
* csa_core.spice -- gain-boosted folded-cascode CSA amplifier, drawn
* ==============================================================================

.subckt csa_core in ref out x vdd vss pbf ibf pcasf freff ncasmf nf

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The pair's fingers come in multiples of eight, so that each device splits
* into common-centroid segments.
xmtail  tail   pbf    vdd    vdd  sg13_lv_pmos  w=1360u l=0.5u ng=170  $ 170 units, 1.72 mA
xmin    foldx  in     tail   tail sg13_lv_pmos  w=5040u l=0.2u ng=504  $ 1008 um2, near the ENC optimum
xmref   foldm  ref    tail   tail sg13_lv_pmos  w=5040u l=0.2u ng=504  $ matches xmin

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
xmsx    foldx  ibf    sx     vss  sg13_lv_nmos  w=888u  l=0.5u ng=222  $ 111 units, 1.03 mA, 0.15 mA over the pair
xrsx    sx     vss    vss    rppd  w=30.8u l=19.2u b=0                 $ 162 ohm, 0.18 V, most that x allows
xmsm    foldm  ibf    sm     vss  sg13_lv_nmos  w=888u  l=0.5u ng=222  $ matches xmsx
xrsm    sm     vss    vss    rppd  w=30.8u l=19.2u b=0                  $ matches xrsx
xmcx    x      ncasx  foldx  vss  sg13_lv_nmos  w=800u  l=0.3u ng=80   $ 0.15 mA, weak inversion, low Vgs for the booster
xmcm    pm     ncasmf foldm  vss  sg13_lv_nmos  w=800u  l=0.3u ng=80   $ matches xmcx

* ------------------------------------------------------------------------------
* Cascode gain boost
* ------------------------------------------------------------------------------
* The booster holds foldx on fref, so the node stays quiet in the shaping band
* and the pair's gate-drain capacitance is not multiplied. Its input noise
* still reaches the input through the folding node, hence the wide input
* devices. The m side feeds the low-impedance mirror input and needs no boost.
xmatx   atx    pbf    vdd    vdd  sg13_lv_pmos  w=96u   l=0.5u ng=12   $ twelve units, 120 uA
xmax1   adx    freff  atx    vdd  sg13_lv_pmos  w=180u  l=1.5u ng=18   $ weak inversion for gm, body at vdd for Vsg
xmax2   ncasx  foldx  atx    vdd  sg13_lv_pmos  w=180u  l=1.5u ng=18
xmax3   adx    adx    vss    vss  sg13_lv_nmos  w=7.6u  l=2u   ng=2    $ mirror load, low gm
xmax4   ncasx  adx    vss    vss  sg13_lv_nmos  w=7.6u  l=2u   ng=2
* One MIM may not exceed 5625 um2, so the 10 pF is two units.
xccx1   ncasx  vss    cap_cmim w=57.7u l=57.7u                         $ 5 pF, booster gm over this node near 13 MHz with xccx2
xccx2   ncasx  vss    cap_cmim w=57.7u l=57.7u                         $ matches xccx1

* ------------------------------------------------------------------------------
* PMOS cascode load
* ------------------------------------------------------------------------------
* The x-side mirror device sits at 0.235 V, set by the cascode replica, and its
* diode partner takes its own Vsg with no cascode. A cascode on the diode side
* would need the load's Vsg to exceed that drop plus its own saturation
* voltage, which fails at fast_hot. The current error of the unequal drains is
* a few uA and only adds input offset.
xmlm    pm     pm     vdd    vdd  sg13_lv_pmos  w=400u  l=1u   ng=40   $ long, gm a small share of the pair's
xmlx    pcx    pm     vdd    vdd  sg13_lv_pmos  w=400u  l=1u   ng=40   $ matches xmlm
xmkx    x      pcasf  pcx    vdd  sg13_lv_pmos  w=400u  l=0.5u ng=40   $ 20 times the replica

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xmfol   vdd    x      out    vss  sg13_lv_nmos  w=200u  l=0.3u ng=40   $ wide, low Vgs for headroom
xmfs    out    nf     vss    vss  sg13_lv_nmos  w=96u   l=0.5u ng=24   $ 12 times xmnf, 0.15 mA, weak inversion

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xccomp   x      vss   cap_cmim w=36.5u l=36.5u                         $ 2 pF, dominant pole with the x-node devices

.ends csa_core
