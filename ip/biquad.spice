* ==============================================================================
* biquad.spice -- bridged-T biquad with continuous-time CMFB
* ==============================================================================

.subckt biquad inp inn outp outn vcm vdd vss ib ra rb

* ------------------------------------------------------------------------------
* Bridged-T network
* ------------------------------------------------------------------------------
* Rc over Ra sets the gain, higher in range A where Rax is added. The bridge
* capacitor Cf and the shunt Cx (differential, so it counts twice) set two
* nearly equal real poles. Rb is kept small, because its noise reaches the
* input multiplied by 1 + Ra/Rc.
xraa     inp    xa    vss         rppd w=2u l=22.8u b=0             $ input, 2.96 kohm, 1.5 % low for the loop gain
xrba     xa     ga    vss         rppd w=2u l=9.26u b=0             $ 1.2 kohm
xrca     outn   xa    vss         rppd w=2u l=38.19u b=0            $ feedback, 4.9 kohm
xcfa     outn   ga                cap_cmim w=52.8u l=52.8u          $ bridge, 4.18 pF, range A
xcfxa    outn   cfxa              cap_cmim w=48.61u l=48.61u        $ added in range B
xscfan   cfxa   rb    ga     vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ range B switch near vcm, Ron C under 1 ns at slow_cold
xscfap   cfxa   ra    ga     vdd  sg13_lv_pmos w=32u l=0.13u ng=16  $ PMOS half, twice the NMOS
xtcfan   cfxa   ra    outn   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle capacitor
xtcfap   cfxa   rb    outn   vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xraxa    inp    raxa  vss         rppd w=2u l=42.21u b=0            $ added in range A, 5.47 kohm, 8.5 % more gain
xsraxan  raxa   ra    xa     vss  sg13_lv_nmos w=40u l=0.13u ng=20  $ range A switch on the quiet end
xsraxap  raxa   rb    xa     vdd  sg13_lv_pmos w=80u l=0.13u ng=40  $ PMOS half, twice the NMOS
xrab     inn    xb    vss         rppd w=2u l=22.8u b=0             $ matched to xraa
xrbb     xb     gb    vss         rppd w=2u l=9.26u b=0             $ matched to xrba
xrcb     outp   xb    vss         rppd w=2u l=38.19u b=0            $ matched to xrca
xcfb     outp   gb                cap_cmim w=52.8u l=52.8u          $ matched to xcfa
xcfxb    outp   cfxb              cap_cmim w=48.61u l=48.61u        $ matched to xcfxa
xscfbn   cfxb   rb    gb     vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ matched switch
xscfbp   cfxb   ra    gb     vdd  sg13_lv_pmos w=32u l=0.13u ng=16  $ PMOS half, twice the NMOS
xtcfbn   cfxb   ra    outp   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ matched switch
xtcfbp   cfxb   rb    outp   vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xraxb    inn    raxb  vss         rppd w=2u l=42.21u b=0            $ matched to xraxa
xsraxbn  raxb   ra    xb     vss  sg13_lv_nmos w=40u l=0.13u ng=20  $ matched switch
xsraxbp  raxb   rb    xb     vdd  sg13_lv_pmos w=80u l=0.13u ng=40  $ PMOS half, twice the NMOS
xcx      xa     xb                cap_cmim w=67.8u l=67.8u          $ shunt, 6.89 pF differential, range A
xcxx     xa     cxx               cap_cmim w=50.7u l=50.7u          $ added in range B
xscxn    cxx    rb    xb     vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ range B switch, as xscfan
xscxp    cxx    ra    xb     vdd  sg13_lv_pmos w=32u l=0.13u ng=16  $ PMOS half, twice the NMOS
xtcxn    cxx    ra    xa     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle capacitor
xtcxp    cxx    rb    xa     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xm1a     d1a    ga    tail   vss  sg13_lv_nmos w=48u l=1.4u ng=8    $ weak inversion, large area for 1/f
xm1b     d1b    gb    tail   vss  sg13_lv_nmos w=48u l=1.4u ng=8    $ matched to xm1a
xmtail   tail   nb    vss    vss  sg13_lv_nmos w=24u l=1u ng=6      $ 6 units, 60 uA
xm3a     d1a    cm1   vdd    vdd  sg13_lv_pmos w=36u l=2u ng=6      $ long load, 30 uA
xm3b     d1b    cm1   vdd    vdd  sg13_lv_pmos w=36u l=2u ng=6      $ matched to xm3a
xrcm1a   d1a    cm1   vss         rppd w=0.5u l=192u b=0            $ sets the stage-one common mode, 100 kohm
xrcm1b   d1b    cm1   vss         rppd w=0.5u l=192u b=0            $ matched to xrcm1a

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm4a     da     d1a   vdd    vdd  sg13_lv_pmos w=36u l=1u ng=12     $ copy of xm3a at L = 1 um for gm, about 60 uA
xm4b     db     d1b   vdd    vdd  sg13_lv_pmos w=36u l=1u ng=12     $ matched to xm4a
* The inputs take their common mode from the outputs, so with the outputs
* low the pair and the sources stay off. xmsua and xmsub lift the outputs
* out of that state.
xmsua    da     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ start-up source, 5 uA
xmsub    db     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ matched to xmsua
xm5a     da     cmc   vss    vss  sg13_lv_nmos w=4u l=1u ng=4       $ common-mode controlled sink
xm5b     db     cmc   vss    vss  sg13_lv_nmos w=4u l=1u ng=4       $ matched to xm5a
* A second sink per side follows d1 above about 100 kHz, so the output
* pulls as hard as it pushes. xmabm mirrors the common-mode error current.
xm5pa    da     sga   vss    vss  sg13_lv_nmos w=32u l=1u ng=16     $ push-pull sink, 40 uA, wide for swing
xm5pb    db     sgb   vss    vss  sg13_lv_nmos w=32u l=1u ng=16     $ matched to xm5pa
xrga     ibf    sga   vss         rhigh w=0.5u l=460u b=0           $ sink gate bias, 1.5 Mohm
xrgb     ibf    sgb   vss         rhigh w=0.5u l=460u b=0           $ matched to xrga
xcga     d1a    sga               cap_cmim w=25.8u l=25.8u          $ sink gate coupling, 1 pF
xcgb     d1b    sgb               cap_cmim w=25.8u l=25.8u          $ matched to xcga
xmabd    ibf    ibf   vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ unit diode at 5 uA, scaled with xm5pa
xmabm    ibf    m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2     $ copy of xm8, 5 uA
xrza     d1a    cza   vss         rppd w=1u l=15u b=0               $ left-half-plane Miller zero
xrzb     d1b    czb   vss         rppd w=1u l=15u b=0               $ matched to xrza
xcca     cza    da                cap_cmim w=23u l=23u              $ Miller capacitor, 0.79 pF
xccb     czb    db                cap_cmim w=23u l=23u              $ matched to xcca
* The loop testbenches inject across xrsa and xrsb and hold a replica of
* their geometry, so a change here goes there too.
xrsa     da     outp  vss         rppd w=2u l=2u b=0                $ output isolation, 0.3 kohm
xrsb     db     outn  vss         rppd w=2u l=2u b=0                $ matched to xrsa

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xrsna    outp   cms   vss         rppd w=0.5u l=192u b=0            $ output sense, 100 kohm
xrsnb    outn   cms   vss         rppd w=0.5u l=192u b=0            $ matched to xrsna
xcsna    outp   cms               cap_cmim w=8.2u l=8.2u            $ sense feed-forward, 0.1 pF
xcsnb    outn   cms               cap_cmim w=8.2u l=8.2u            $ matched to xcsna
xm6a     m6     cms   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1       $ error pair
xm6b     vdd    vcm   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1       $ matched to xm6a
xmctail  ctail  nb    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ one unit, 10 uA
xm7      m6     m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2     $ low Vsg keeps xm6a saturated
xm8      cmc    m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2     $ mirror, 5 uA
xm9      cmc    cmc   vss    vss  sg13_lv_nmos w=1u l=1u ng=1       $ diode, 5 uA sets the sinks

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmbias   ib     ib    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ unit diode, takes 10 uA from the bias cell
* The mirrors take their gate through a low-pass filter, because bias
* noise that moves the output common mode turns partly differential
* on the unequal source impedances of the two inputs.
xrnb     ib     nb    vss         rppd w=0.5u l=192u b=0            $ bias filter, 100 kohm
xcnb     nb     vss               cap_cmim w=63u l=63u              $ bias filter, 6 pF
xmpb     pb     nb    vss    vss  sg13_lv_nmos w=2u l=1u ng=1       $ half unit, 5 uA
xmpbd    pb     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ PMOS bias diode

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_ga    ga     vss               10f                               $ wire estimate
Cw_gb    gb     vss               10f                               $ wire estimate
Cw_xa    xa     vss               10f                               $ wire estimate
Cw_xb    xb     vss               10f                               $ wire estimate
Cw_d1a   d1a    vss               5f                                $ wire estimate
Cw_d1b   d1b    vss               5f                                $ wire estimate
Cw_outp  outp   vss               10f                               $ wire estimate
Cw_outn  outn   vss               10f                               $ wire estimate
Cw_pb    pb     vss               5f                                $ wire estimate

.ends biquad
