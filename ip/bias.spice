* ==============================================================================
* bias.spice -- beta-multiplier bias and CSA references
* ==============================================================================

.subckt bias vdd vss pn pp vcm vref ib_csa ib_sh1 ib_bq ib_drv

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
xmn1    nbias  nbias  vss    vss  sg13_lv_nmos  w=40u  l=1u  ng=8   $ weak inversion, 5 uA
xmn2    pbias  nbias  nsrc   vss  sg13_lv_nmos  w=320u l=1u  ng=64  $ eight times xmn1
xrcore  nsrc   vss    vss    rppd  w=1u  l=58u  b=0                 $ gm = ln(8)/R, 5 uA at tt
xmp1    nbias  pbias  vdd    vdd  sg13_lv_pmos  w=4u   l=1u  ng=1   $ unit mirror, 5 uA
xmp2    pbias  pbias  vdd    vdd  sg13_lv_pmos  w=4u   l=1u  ng=1   $ unit diode

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up is a long, narrow PMOS that stays on. Once the core runs, xmsense
* holds the start node near vss and xmkick is off.
xmpull  start  vss    vdd    vdd  sg13_lv_pmos  w=0.15u l=20u ng=1  $ weak pull-up, about 0.1 uA
xmsense start  nbias  vss    vss  sg13_lv_nmos  w=8u   l=1u  ng=4   $ sinks 20 uA when running
xmkick  pbias  start  nbias  vss  sg13_lv_nmos  w=1u   l=0.5u ng=1  $ pulls pbias down from zero

* ------------------------------------------------------------------------------
* Block currents
* ------------------------------------------------------------------------------
xmcsa   ib_csa  pbias vdd    vdd  sg13_lv_pmos  w=8u   l=1u  ng=2   $ two units, 10 uA
xmsh1   ib_sh1  pbias vdd    vdd  sg13_lv_pmos  w=8u   l=1u  ng=2   $ two units, 10 uA
xmbq    ib_bq   pbias vdd    vdd  sg13_lv_pmos  w=8u   l=1u  ng=2   $ two units, 10 uA
xmdrv   ib_drv  pbias vdd    vdd  sg13_lv_pmos  w=8u   l=1u  ng=2   $ two units, 10 uA

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
xrcm1   vdd    cmhi   vss    rhigh w=0.5u l=231.5u b=0              $ unit, 0.75 Mohm
xrcm2   cmhi   vcm    vss    rhigh w=0.5u l=231.5u b=0              $ unit, 0.75 Mohm
xrcm3   vcm    cmlo   vss    rhigh w=0.5u l=231.5u b=0              $ unit, 0.75 Mohm
xrcm4   cmlo   vss    vss    rhigh w=0.5u l=231.5u b=0              $ unit, 0.75 Mohm
Cw_vcm  vcm    vss    10f                                           $ wire estimate

* ------------------------------------------------------------------------------
* CSA reference
* ------------------------------------------------------------------------------
* The selected tap sets the idle level of the CSA cascode node x, and the
* replica follower takes one follower Vgs off it for vref. Neither tap is a
* share of vdd.
*
* For negative charge x rises from its idle level, which has two floors. vref
* must leave the follower sink its margin, which binds at -20 C, and x must
* clear the NMOS cascode, which binds at 85 C. Each floor has its own tap and
* follower, and the followers share one sink, so the higher tap sets vref.
* tapn is a unit current through xrtapn and xrtnp and a copy of the replica,
* so vref is at least that drop. tapf copies the folding-node reference and
* its clamp at half the current and adds the cascode's saturation voltage and
* margin. Its string returns through xmtfr, which conducts only while tapn
* carries current, so both taps follow xmgn.
*
* For positive charge x falls from its idle level, which sits under the PMOS
* cascode's ceiling. taphi is two sections below vdd, each a copy of the load
* cascode replica's clamped string, one for the load mirror's drop and one for
* the cascode's saturation voltage and margin.
* The tap of the other polarity is switched off at its current source, which
* saves 5 uA for positive charge and 10 uA for negative charge.
xmtn    tapns  pbias  vdd    vdd  sg13_lv_pmos  w=4u   l=1u  ng=1   $ unit, 5 uA
xmgn    tapn   pp     tapns  vdd  sg13_lv_pmos  w=4u   l=0.13u ng=2 $ off for positive charge
xrtapn  tapn   tapd   vss    rppd  w=1u  l=285u b=0                 $ 74 kohm, 42 kohm with xrtnp
xmtd    tapd   tapd   vss    vss  sg13_lv_nmos  w=6.6u l=0.3u ng=1  $ matches xmrep, so vref is the drop of the tapn string
xmthp   tapms  pbias  vdd    vdd  sg13_lv_pmos  w=4u   l=1u  ng=1   $ unit, 5 uA
xmgp    tapms  pp     tapm   vss  sg13_lv_nmos  w=4u   l=0.13u ng=2 $ off for negative charge, NMOS because tapm sits low
xmthd   tapm   tapm   vss    vss  sg13_lv_nmos  w=4u   l=4u  ng=2
xmtp    taphi  tapm   vss    vss  sg13_lv_nmos  w=4u   l=4u  ng=2   $ long, so the drop follows the unit current
xrtnp   tapn   tapd   vss    rppd  w=1u  l=371u b=0                 $ 42 kohm with xrtapn, 0.21 V

* Cascode floor tap for negative charge
* tapf is switched with tapn and saves another 5 uA for positive charge.
xmtf    tapfs  pbias  vdd    vdd  sg13_lv_pmos  w=4u   l=1u  ng=1   $ unit, 5 uA
xmgf    tapf   pp     tapfs  vdd  sg13_lv_pmos  w=4u   l=0.13u ng=2 $ off for positive charge
xmdf    tapf   pp     vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 $ holds tapf low for positive charge
xrtf    tapf   tapfr  vss    rppd  w=1u  l=131u b=0                 $ 34 kohm, cascode saturation voltage and margin
xrtfr   tapfr  tapfb  vss    rppd  w=1u  l=300u b=0                 $ twice xrfr at half its current
xrtfk   tapfr  tapfk  vss    rppd  w=1u  l=976u b=0                 $ twice xrfk
xmtfk   tapfk  tapfk  tapfb  vss  sg13_lv_nmos  w=4u   l=4u  ng=1   $ width of xmfk at half its current, so it clamps a little sooner
xmtfr   tapfb  tapd   vss    vss  sg13_lv_nmos  w=52.8u l=0.3u ng=8 $ eight times xmtd, so a few mV across it

* Positive-charge tap sections
xrtapp  vdd    taphm  vss    rppd  w=1u  l=180.8u b=0               $ matches xrp3
xmtk1   tapk1  tapk1  vdd    vdd  sg13_lv_pmos  w=40u  l=0.5u ng=4  $ matches xmpk
xrtk1   tapk1  taphm  vss    rppd  w=1u  l=35u b=0                  $ matches xrpk
xrtapq  taphm  taphi  vss    rppd  w=1u  l=132u b=0                 $ 34 kohm, cascode saturation voltage and margin
xmtk2   tapk2  tapk2  taphm  taphm sg13_lv_pmos w=40u  l=0.5u ng=4  $ as xmtk1, own well
xrtk2   tapk2  taphi  vss    rppd  w=1u  l=120u b=0                 $ 31 kohm, softer than xrtk1

* Tap switches and replica followers
xmsn    tapn   pn     gate   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 $ tap switch, static
xmsnp   tapn   pp     gate   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1 $ tap switch, static
xmsp    taphi  pp     gate   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 $ tap switch, static
xmspp   taphi  pn     gate   vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1 $ tap switch, static
xmrep   vdd    gate   vraw   vss  sg13_lv_nmos  w=6.6u l=0.3u ng=1  $ CSA follower replica, 1/30
xmrepf  vdd    tapf   vraw   vss  sg13_lv_nmos  w=6.6u l=0.3u ng=1  $ matches xmrep
xmrepi  vraw   nbias  vss    vss  sg13_lv_nmos  w=40u  l=1u  ng=8   $ copy of xmn1, 5 uA
Cw_gate gate   vss    5f                                            $ wire estimate

* Reference filter
* Its resistor acts as a parallel noise current at the CSA input, so R C^2 is
* held above 2.2e-14 Ohm F^2 at fast_hot, where rhigh falls to 0.65 of its
* value and the capacitor to 0.9 (2.5e-14 there). It settles in about 3 ms, so
* every testbench starts from the operating point. The gate leakage of the
* wide CSA input pair flows through the resistor, which is therefore kept to
* 5.25 Mohm, so vref rises by about 11 mV at fast_hot.
xrf1    vraw   rf1    vss    rhigh w=0.5u l=926u  b=0               $ four units, 3 Mohm
xrf2    rf1    vref   vss    rhigh w=0.5u l=694.5u b=0              $ three units, 5.25 Mohm in all
xcf1    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF, 96 pF in all
xcf2    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf3    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf4    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf5    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf6    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf7    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf8    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf9    vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf10   vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf11   vref   vss    cap_cmim w=73u l=73u                          $ 8 pF
xcf12   vref   vss    cap_cmim w=73u l=73u                          $ 8 pF

.ends bias
