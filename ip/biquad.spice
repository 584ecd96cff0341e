* ==============================================================================
* biquad.spice -- bridged-T biquad with continuous-time CMFB
* ==============================================================================

.subckt biquad inp inn outp outn vcm vdd vss ib ra rb

* ------------------------------------------------------------------------------
* Bridged-T network
* ------------------------------------------------------------------------------
* Rc over Ra sets the gain. The bridge capacitor Cf and the shunt Cx
* (differential, so it counts twice) set two equal real poles.
xraa     inp    xa    vss         rppd w=2u l=154u b=0             $ input, 20.0 kohm
xrba     xa     ga    vss         rppd w=2u l=77u b=0              $ 10.0 kohm
xrca     outn   xa    vss         rppd w=1u l=345u b=0             $ feedback, 90 kohm
xcfa     outn   ga                cap_cmim w=18.43u l=18.43u       $ bridge, 0.509 pF, range A
xcfxa    outn   cfxa              cap_cmim w=18.04u l=18.04u       $ added in range B
xscfan   cfxa   rb    ga     vss  sg13_lv_nmos w=2u l=0.13u ng=1   $ range B switch
xscfap   cfxa   ra    ga     vdd  sg13_lv_pmos w=4u l=0.13u ng=2   $ PMOS half, twice the NMOS
xtcfan   cfxa   ra    outn   vss  sg13_lv_nmos w=1u l=0.13u ng=1   $ shorts the idle capacitor
xtcfap   cfxa   rb    outn   vdd  sg13_lv_pmos w=2u l=0.13u ng=2   $ PMOS half, twice the NMOS
xrab     inn    xb    vss         rppd w=2u l=154u b=0             $ matched to xraa
xrbb     xb     gb    vss         rppd w=2u l=77u b=0              $ matched to xrba
xrcb     outp   xb    vss         rppd w=1u l=345u b=0             $ matched to xrca
xcfb     outp   gb                cap_cmim w=18.43u l=18.43u       $ matched to xcfa
xcfxb    outp   cfxb              cap_cmim w=18.04u l=18.04u       $ matched to xcfxa
xscfbn   cfxb   rb    gb     vss  sg13_lv_nmos w=2u l=0.13u ng=1   $ matched switch
xscfbp   cfxb   ra    gb     vdd  sg13_lv_pmos w=4u l=0.13u ng=2   $ PMOS half, twice the NMOS
xtcfbn   cfxb   ra    outp   vss  sg13_lv_nmos w=1u l=0.13u ng=1   $ matched switch
xtcfbp   cfxb   rb    outp   vdd  sg13_lv_pmos w=2u l=0.13u ng=2   $ PMOS half, twice the NMOS
xcx      xa     xb                cap_cmim w=29.64u l=29.64u       $ shunt, 1.32 pF differential, range A
xcxx     xa     cxx               cap_cmim w=28.98u l=28.98u       $ added in range B
xscxn    cxx    rb    xb     vss  sg13_lv_nmos w=2u l=0.13u ng=1   $ range B switch
xscxp    cxx    ra    xb     vdd  sg13_lv_pmos w=4u l=0.13u ng=2   $ PMOS half, twice the NMOS
xtcxn    cxx    ra    xa     vss  sg13_lv_nmos w=1u l=0.13u ng=1   $ shorts the idle capacitor
xtcxp    cxx    rb    xa     vdd  sg13_lv_pmos w=2u l=0.13u ng=2   $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xm1a     d1a    ga    tail   vss  sg13_lv_nmos w=24u l=0.7u ng=4   $ weak inversion, 30 uA
xm1b     d1b    gb    tail   vss  sg13_lv_nmos w=24u l=0.7u ng=4   $ matched to xm1a
xmtail   tail   ib    vss    vss  sg13_lv_nmos w=24u l=1u ng=6     $ 6 units, 60 uA
xm3a     d1a    cm1   vdd    vdd  sg13_lv_pmos w=36u l=0.5u ng=6   $ wide load, 30 uA, low Vsg
xm3b     d1b    cm1   vdd    vdd  sg13_lv_pmos w=36u l=0.5u ng=6   $ matched to xm3a
xrcm1a   d1a    cm1   vss         rppd w=0.5u l=192u b=0           $ sets the stage-one common mode, 100 kohm
xrcm1b   d1b    cm1   vss         rppd w=0.5u l=192u b=0           $ matched to xrcm1a

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm4a     da     d1a   vdd    vdd  sg13_lv_pmos w=60u l=0.5u ng=10  $ scaled copy of xm3a, 50 uA
xm4b     db     d1b   vdd    vdd  sg13_lv_pmos w=60u l=0.5u ng=10  $ matched to xm4a
xm5a     da     cmc   vss    vss  sg13_lv_nmos w=10u l=1u ng=10    $ common-mode controlled sink
xm5b     db     cmc   vss    vss  sg13_lv_nmos w=10u l=1u ng=10    $ matched to xm5a
xrza     d1a    cza   vss         rppd w=1u l=15.4u b=0            $ left-half-plane Miller zero
xrzb     d1b    czb   vss         rppd w=1u l=15.4u b=0            $ matched to xrza
xcca     cza    da                cap_cmim w=23.1u l=23.1u         $ Miller capacitor, 0.8 pF
xccb     czb    db                cap_cmim w=23.1u l=23.1u         $ matched to xcca
* The loop testbenches inject across xrsa and xrsb and hold a replica of
* their geometry, so a change here goes there too.
xrsa     da     outp  vss         rppd w=2u l=2u b=0               $ output isolation, 0.3 kohm
xrsb     db     outn  vss         rppd w=2u l=2u b=0               $ matched to xrsa

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xrsna    outp   cms   vss         rppd w=0.5u l=192u b=0           $ output sense, 100 kohm
xrsnb    outn   cms   vss         rppd w=0.5u l=192u b=0           $ matched to xrsna
xcsna    outp   cms               cap_cmim w=8.2u l=8.2u           $ sense feed-forward, 0.1 pF
xcsnb    outn   cms               cap_cmim w=8.2u l=8.2u           $ matched to xcsna
xm6a     m6     cms   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1      $ error pair
xm6b     vdd    vcm   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1      $ matched to xm6a
xmctail  ctail  ib    vss    vss  sg13_lv_nmos w=4u l=1u ng=1      $ one unit, 10 uA
xm7      m6     m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2    $ low Vsg keeps xm6a saturated
xm8      cmc    m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2    $ mirror, 5 uA
xm9      cmc    cmc   vss    vss  sg13_lv_nmos w=1u l=1u ng=1      $ diode, 5 uA sets the sinks

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmbias   ib     ib    vss    vss  sg13_lv_nmos w=4u l=1u ng=1      $ unit diode, takes 10 uA from the bias cell

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_ga    ga     vss               10f                              $ wire estimate
Cw_gb    gb     vss               10f                              $ wire estimate
Cw_xa    xa     vss               10f                              $ wire estimate
Cw_xb    xb     vss               10f                              $ wire estimate
Cw_d1a   d1a    vss               5f                               $ wire estimate
Cw_d1b   d1b    vss               5f                               $ wire estimate
Cw_outp  outp   vss               10f                              $ wire estimate
Cw_outn  outn   vss               10f                              $ wire estimate

.ends biquad
