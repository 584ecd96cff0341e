* ==============================================================================
* csa_core.spice -- gain-boosted folded-cascode CSA amplifier, drawn
* ==============================================================================

.subckt csa_core in ref out x vdd vss pbf ibf pcasf freff ncasmf nf

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xmtail  tail   pbf    vdd    vdd  sg13_lv_pmos  w=1040u l=0.5u ng=130  $ 130 units, 1.3 mA
xmin    foldx  in     tail   tail sg13_lv_pmos  w=1600u l=0.3u ng=160  $ moderate inversion, gm/Id 21, 0.67 mA
xmref   foldm  ref    tail   tail sg13_lv_pmos  w=1600u l=0.3u ng=160  $ matches xmin

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
xmsx    foldx  ibf    sx     vss  sg13_lv_nmos  w=640u  l=0.5u ng=160  $ 80 units, 0.76 mA
xrsx    sx     vss    vss    rppd  w=20u  l=19.2u b=0                  $ 250 ohm, 0.2 V, low noise
xmsm    foldm  ibf    sm     vss  sg13_lv_nmos  w=640u  l=0.5u ng=160  $ 80 units, 0.76 mA
xrsm    sm     vss    vss    rppd  w=20u  l=19.2u b=0                  $ 250 ohm, 0.2 V, low noise
xmcx    x      ncasx  foldx  vss  sg13_lv_nmos  w=240u  l=0.5u ng=24   $ low Vgs, room for the booster output
xmcm    pm     ncasmf foldm  vss  sg13_lv_nmos  w=240u  l=0.5u ng=24   $ matches xmcx

* ------------------------------------------------------------------------------
* Cascode gain boost
* ------------------------------------------------------------------------------
* The booster holds foldx on fref, so the node stays quiet in the shaping band
* and the pair's gate-drain capacitance is not multiplied. Its input noise
* still reaches the input through the folding-node conductance and the pair's
* gate-drain capacitance, which is why it runs at 60 uA with wide input
* devices. The m side feeds the low-impedance mirror input and needs no boost.
xmatx   atx    pbf    vdd    vdd  sg13_lv_pmos  w=48u   l=0.5u ng=6    $ six units, 60 uA
xmax1   adx    freff  atx    atx  sg13_lv_pmos  w=60u   l=1u   ng=6    $ wide for gm, 30 uA
xmax2   ncasx  foldx  atx    atx  sg13_lv_pmos  w=60u   l=1u   ng=6    $ matches xmax1, inverting to ncasx
xmax3   adx    adx    vss    vss  sg13_lv_nmos  w=3u    l=2u   ng=2    $ mirror load, low gm
xmax4   ncasx  adx    vss    vss  sg13_lv_nmos  w=3u    l=2u   ng=2    $ matches xmax3
xccx    ncasx  vss    cap_cmim w=63.2u l=63.2u                         $ 6 pF, boost loop well below the fold pole

* ------------------------------------------------------------------------------
* PMOS cascode load
* ------------------------------------------------------------------------------
xmlm    pcm    pm     vdd    vdd  sg13_lv_pmos  w=200u  l=0.5u ng=20   $ wide, low saturation voltage
xmlx    pcx    pm     vdd    vdd  sg13_lv_pmos  w=200u  l=0.5u ng=20   $ matches xmlm
xmkm    pm     pcasf  pcm    vdd  sg13_lv_pmos  w=320u  l=0.5u ng=32   $ ten times xmpcd
xmkx    x      pcasf  pcx    vdd  sg13_lv_pmos  w=320u  l=0.5u ng=32   $ matches xmkm

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xmfol   vdd    x      out    vss  sg13_lv_nmos  w=200u  l=0.3u ng=40   $ wide, low Vgs for headroom
xmfs    out    nf     vss    vss  sg13_lv_nmos  w=60u   l=1u   ng=15   $ 15 times xmnf, 0.15 mA

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xccomp   x      vss   cap_cmim w=46.9u l=46.9u                         $ 3.3 pF, dominant pole, range A at 0 pF sets it

.ends csa_core
