* ==============================================================================
* csa_core.spice -- folded-cascode CSA amplifier with output follower
* ==============================================================================

.subckt csa_core in ref out vdd vss ib

* ------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------
* Every NMOS copy of ib carries the same 0.25 V of rppd degeneration as the
* folding sinks, so the sink current follows ib despite the large ratio.
xmbias  ib     ib     sb0    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb0    sb0    vss    vss    rppd  w=1u  l=96u  b=0                    $ 25 kohm, 0.25 V
xmbp    pb     ib     sb1    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb1    sb1    vss    vss    rppd  w=1u  l=96u  b=0                    $ 25 kohm, 0.25 V
xmbc    pcas   ib     sb2    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb2    sb2    vss    vss    rppd  w=1u  l=96u  b=0                    $ 25 kohm, 0.25 V
xmpb    pb     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ tail reference, 10 uA
xmpcd   pcas   pcas   sp3    vdd  sg13_lv_pmos  w=8u    l=0.3u ng=1    $ load cascode replica, 10 uA
xrp3    vdd    sp3    vss    rppd  w=1u  l=54u  b=0                    $ 0.14 V across each load mirror
xmpn    ncas   pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ copy of xmpb, 10 uA
xmncd   ncas   ncas   sb3    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ NMOS cascode replica, 10 uA
xrb3    sb3    vss    vss    rppd  w=1u  l=142u b=0                    $ sink drop plus 0.12 V for the sink
xmpf    nf     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ copy of xmpb, 10 uA
xmnf    nf     nf     vss    vss  sg13_lv_nmos  w=4u    l=1u   ng=1    $ follower sink reference

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xmtail  tail   pb     vdd    vdd  sg13_lv_pmos  w=1088u l=0.5u ng=136  $ 136 times xmpb, 1.36 mA
xmin    foldx  in     tail   tail sg13_lv_pmos  w=2400u l=0.3u ng=240  $ weak inversion, gm/Id 23, 0.7 mA
xmref   foldm  ref    tail   tail sg13_lv_pmos  w=2400u l=0.3u ng=240  $ matches xmin

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
xmsx    foldx  ib     sx     vss  sg13_lv_nmos  w=736u  l=0.5u ng=184  $ 92 times xmbias, 0.92 mA
xrsx    sx     vss    vss    rppd  w=20u l=20.6u b=0                   $ 272 ohm, 0.25 V, low noise
xmsm    foldm  ib     sm     vss  sg13_lv_nmos  w=736u  l=0.5u ng=184  $ 92 times xmbias, 0.92 mA
xrsm    sm     vss    vss    rppd  w=20u l=20.6u b=0                   $ 272 ohm, 0.25 V, low noise
xmcx    x      ncas   foldx  vss  sg13_lv_nmos  w=160u  l=0.5u ng=32   $ cascode, 0.2 mA
xmcm    pm     ncas   foldm  vss  sg13_lv_nmos  w=160u  l=0.5u ng=32   $ cascode, 0.2 mA

* ------------------------------------------------------------------------------
* PMOS cascode load
* ------------------------------------------------------------------------------
xmlm    pcm    pm     vdd    vdd  sg13_lv_pmos  w=160u  l=0.5u ng=16   $ wide-swing mirror, 0.2 mA
xmlx    pcx    pm     vdd    vdd  sg13_lv_pmos  w=160u  l=0.5u ng=16   $ wide-swing mirror, 0.2 mA
xmkm    pm     pcas   pcm    vdd  sg13_lv_pmos  w=160u  l=0.3u ng=16   $ cascode
xmkx    x      pcas   pcx    vdd  sg13_lv_pmos  w=160u  l=0.3u ng=16   $ cascode

* ------------------------------------------------------------------------------
* Output follower
* ------------------------------------------------------------------------------
xmfol   vdd    x      out    vss  sg13_lv_nmos  w=60u   l=0.3u ng=30   $ 30 times the bias replica
xmfs    out    nf     vss    vss  sg13_lv_nmos  w=60u   l=1u   ng=15   $ 15 times xmnf, 0.15 mA

xccomp   x      vss   cap_cmim w=77.5u l=77.5u                         $ 9 pF, dominant pole; x swings 0.3 V, so no MOS cap
Cw_x     x      vss   10f                                              $ wire estimate
Cw_foldx foldx  vss   20f                                              $ wire estimate
Cw_foldm foldm  vss   20f                                              $ wire estimate
Cw_out   out    vss   10f                                              $ wire estimate

.ends csa_core
