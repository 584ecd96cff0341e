* ==============================================================================
* csa_core.spice -- gain-boosted folded-cascode CSA amplifier
* ==============================================================================

.subckt csa_core in ref out x vdd vss ib

* ------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------
* Every NMOS copy of ib carries the same rppd drop as the folding sinks, so
* the large ratio still holds.
xmbias  ib     ib     sb0    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb0    sb0    vss    vss    rppd  w=1u  l=77u  b=0                    $ 20 kohm, 0.2 V
xmbp    pb     ib     sb1    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb1    sb1    vss    vss    rppd  w=1u  l=77u  b=0                    $ 20 kohm, 0.2 V
xmpb    pb     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ PMOS unit, 10 uA
xmbc    pcas   ib     sb2    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb2    sb2    vss    vss    rppd  w=1u  l=77u  b=0                    $ 20 kohm, 0.2 V
xmpcd   pcas   pcas   sp3    vdd  sg13_lv_pmos  w=32u   l=0.5u ng=4    $ load cascode replica, 10 uA
xrp3    vdd    sp3    vss    rppd  w=1u  l=46u  b=0                    $ 12 kohm, 0.12 V across the load mirror
xmpr    fref   pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ unit, 10 uA
xrfr    fref   vss    vss    rppd  w=1u  l=139u b=0                    $ 36 kohm, sink drop plus 0.16 V
xcfr    fref   vss    cap_cmim w=26u l=26u                             $ 1 pF, common to both sides
xmpf    nf     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ unit, 10 uA
xmnf    nf     nf     vss    vss  sg13_lv_nmos  w=4u    l=1u   ng=1    $ follower sink reference

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xmtail  tail   pb     vdd    vdd  sg13_lv_pmos  w=1040u l=0.5u ng=130  $ 130 units, 1.3 mA
xmin    foldx  in     tail   tail sg13_lv_pmos  w=1600u l=0.3u ng=160  $ moderate inversion, gm/Id 21, 0.65 mA
xmref   foldm  ref    tail   tail sg13_lv_pmos  w=1600u l=0.3u ng=160  $ matches xmin

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
xmsx    foldx  ib     sx     vss  sg13_lv_nmos  w=640u  l=0.5u ng=160  $ 80 units, 0.76 mA
xrsx    sx     vss    vss    rppd  w=20u l=19.2u b=0                   $ 250 ohm, 0.2 V, low noise
xmsm    foldm  ib     sm     vss  sg13_lv_nmos  w=640u  l=0.5u ng=160  $ 80 units, 0.76 mA
xrsm    sm     vss    vss    rppd  w=20u l=19.2u b=0                   $ 250 ohm, 0.2 V, low noise
xmcx    x      ncasx  foldx  vss  sg13_lv_nmos  w=80u   l=0.5u ng=8    $ boosted cascode, 0.1 mA
xmcm    pm     ncasm  foldm  vss  sg13_lv_nmos  w=80u   l=0.5u ng=8    $ cascode, 0.1 mA

* ------------------------------------------------------------------------------
* Cascode gain boost
* ------------------------------------------------------------------------------
* Each amplifier holds its folding node on fref, so the node stays quiet in
* the shaping band. This removes the Miller multiplication of the input
* pair's gate-drain capacitance, and fref follows the sink drop. Both sides
* are boosted so that tail and fref noise cancel in the load mirror.
xmatx   atx    pb     vdd    vdd  sg13_lv_pmos  w=16u   l=0.5u ng=2    $ two units, 20 uA
xmax1   adx    fref   atx    atx  sg13_lv_pmos  w=8u    l=2u   ng=1    $ long, low flicker noise, high Vsg
xmax2   ncasx  foldx  atx    atx  sg13_lv_pmos  w=8u    l=2u   ng=1    $ matches xmax1, inverting to ncasx
xmax3   adx    adx    vss    vss  sg13_lv_nmos  w=8u    l=2u   ng=1    $ mirror load
xmax4   ncasx  adx    vss    vss  sg13_lv_nmos  w=8u    l=2u   ng=1    $ matches xmax3
xmatm   atm    pb     vdd    vdd  sg13_lv_pmos  w=16u   l=0.5u ng=2    $ two units, 20 uA
xmam1   adm    fref   atm    atm  sg13_lv_pmos  w=8u    l=2u   ng=1    $ long, low flicker noise, high Vsg
xmam2   ncasm  foldm  atm    atm  sg13_lv_pmos  w=8u    l=2u   ng=1    $ matches xmam1, inverting to ncasm
xmam3   adm    adm    vss    vss  sg13_lv_nmos  w=8u    l=2u   ng=1    $ mirror load
xmam4   ncasm  adm    vss    vss  sg13_lv_nmos  w=8u    l=2u   ng=1    $ matches xmam3
xccx    ncasx  vss    cap_cmim w=26u l=26u                             $ 1 pF, keeps the boost loop below the fold pole
xccm    ncasm  vss    cap_cmim w=26u l=26u                             $ matches xccx

* ------------------------------------------------------------------------------
* PMOS cascode load
* ------------------------------------------------------------------------------
xmlm    pcm    pm     vdd    vdd  sg13_lv_pmos  w=200u  l=0.5u ng=20   $ wide, low saturation voltage
xmlx    pcx    pm     vdd    vdd  sg13_lv_pmos  w=200u  l=0.5u ng=20   $ matches xmlm
xmkm    pm     pcas   pcm    vdd  sg13_lv_pmos  w=320u  l=0.5u ng=32   $ ten times xmpcd
xmkx    x      pcas   pcx    vdd  sg13_lv_pmos  w=320u  l=0.5u ng=32   $ matches xmkm

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xmfol   vdd    x      out    vss  sg13_lv_nmos  w=200u  l=0.3u ng=40   $ wide, low Vgs for headroom
xmfs    out    nf     vss    vss  sg13_lv_nmos  w=60u   l=1u   ng=15   $ 15 times xmnf, 0.15 mA

* ------------------------------------------------------------------------------
* Compensation and wiring
* ------------------------------------------------------------------------------
xccomp   x      vss   cap_cmim w=49.7u l=49.7u                         $ 3.7 pF, dominant pole, range A at 0 pF sets it
Cw_x     x      vss   10f                                              $ wire estimate
Cw_foldx foldx  vss   20f                                              $ wire estimate
Cw_foldm foldm  vss   20f                                              $ wire estimate
Cw_ncasx ncasx  vss   5f                                               $ wire estimate
Cw_ncasm ncasm  vss   5f                                               $ wire estimate
Cw_out   out    vss   10f                                              $ wire estimate

.ends csa_core
