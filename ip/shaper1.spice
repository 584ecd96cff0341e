* ==============================================================================
* shaper1.spice -- pole-zero and first shaping pole
* ==============================================================================

.subckt shaper1 in ref outp outn vcm vdd vss ib ra rb

* ------------------------------------------------------------------------------
* Pole-zero network
* ------------------------------------------------------------------------------
* Rpz = Rf/16 and Cpz = 16 Cf in range A, Rf/8 and 8 Cf in range B, built
* from the Rf unit and from four-unit Cf squares. The larger ratio in range A
* lowers the input-referred noise of R1 and Rpz.
xrpz1    in     sa    vss         rhigh w=0.5u l=231.5u b=0         $ 4 units in parallel, 0.188 Mohm
xrpz2    in     sa    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpz3    in     sa    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpz4    in     sa    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzb1   in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ 3 more units, range B
xrpzb2   in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzb3   in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ unit
xspzrn   pzr    rb    sa     vss  sg13_lv_nmos w=6u l=0.13u ng=3    $ range B switch, Ron under 1 % of Rpz
xspzrp   pzr    ra    sa     vdd  sg13_lv_pmos w=12u l=0.13u ng=6   $ PMOS half, twice the NMOS
xcpz1    in     sa                cap_cmim w=36.6u l=36.6u          $ 4 units, 8.04 pF, range A
xcpz2    in     sa                cap_cmim w=36.6u l=36.6u          $ unit
xcpz3    in     sa                cap_cmim w=36.6u l=36.6u          $ unit
xcpz4    in     sa                cap_cmim w=36.6u l=36.6u          $ unit
xcpzb1   in     pzc               cap_cmim w=36.6u l=36.6u          $ 6 more units, range B
xcpzb2   in     pzc               cap_cmim w=36.6u l=36.6u          $ unit
xcpzb3   in     pzc               cap_cmim w=36.6u l=36.6u          $ unit
xcpzb4   in     pzc               cap_cmim w=36.6u l=36.6u          $ unit
xcpzb5   in     pzc               cap_cmim w=36.6u l=36.6u          $ unit
xcpzb6   in     pzc               cap_cmim w=36.6u l=36.6u          $ unit
xspzcn   pzc    rb    sa     vss  sg13_lv_nmos w=20u l=0.13u ng=10  $ keeps Ron Cpz near 1 ns
xspzcp   pzc    ra    sa     vdd  sg13_lv_pmos w=40u l=0.13u ng=20  $ PMOS half, twice the NMOS
xtpzcn   pzc    ra    in     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units
xtpzcp   pzc    rb    in     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Reference copy
* ------------------------------------------------------------------------------
* The reference filter of the bias cell cannot carry the copy network current,
* so the copy resistors hang on a local follower of ref. The copy capacitors
* go to vss to keep the input common-mode step off the CSA reference.
* The follower has two stages, because the copy network sinks up to 5 uA into
* refb near 0.15 V, where a one-stage follower left 20 to 30 mV of offset.
xmrt     rtail  pb    vdd    vdd  sg13_lv_pmos w=16u l=1u ng=4      $ four units, 20 uA
xmr1     rd     refb  rtail  vdd  sg13_lv_pmos w=40u l=2u ng=8      $ feedback side, weak inversion, large area for 1/f
xmr2     rfo    ref   rtail  vdd  sg13_lv_pmos w=40u l=2u ng=8      $ matched to xmr1
xmr3     rd     rd    sr3    vss  sg13_lv_nmos w=4u l=1u ng=1       $ mirror load
xmr4     rfo    rd    sr4    vss  sg13_lv_nmos w=4u l=1u ng=1       $ matched to xmr3
xrr3     sr3    vss   vss         rppd w=1u l=38.82u b=0            $ degeneration, 10 kohm
xrr4     sr4    vss   vss         rppd w=1u l=38.82u b=0            $ matched to xrr3
xmro     rbo    rfo   sro    vss  sg13_lv_nmos w=8u l=1u ng=2       $ sink, gate near rd so the first stage stays balanced
xrro     sro    vss   vss         rppd w=1u l=19.41u b=0            $ 5 kohm, half of xrr3 for twice the current
xmrs     rbo    pb    vdd    vdd  sg13_lv_pmos w=8u l=1u ng=2       $ two units, 10 uA, keeps xmro on in range A
xrzr     rfo    rzr   vss         rppd w=1u l=38.82u b=0            $ nulling resistor, 10 kohm
xccr     rzr    rbo               cap_cmim w=44.7u l=44.7u          $ Miller capacitor, 3 pF
xrsr     rbo    refb  vss         rppd w=2u l=2u b=0                $ loop injection point, as xrsa
xmpb     pb     nb    vss    vss  sg13_lv_nmos w=2u l=1u ng=1       $ half unit, 5 uA
xmpbd    pb     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ PMOS bias diode
xrpzc1   refb   sb    vss         rhigh w=0.5u l=231.5u b=0         $ copy of xrpz
xrpzc2   refb   sb    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzc3   refb   sb    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzc4   refb   sb    vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzcb1  refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ copy of xrpzb
xrpzcb2  refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzcb3  refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ unit
xspzrcn  pzrc   rb    sb     vss  sg13_lv_nmos w=6u l=0.13u ng=3    $ copy of xspzr
xspzrcp  pzrc   ra    sb     vdd  sg13_lv_pmos w=12u l=0.13u ng=6   $ PMOS half, twice the NMOS
xcpzc1   sb     vss               cap_cmim w=36.6u l=36.6u          $ copy of xcpz
xcpzc2   sb     vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzc3   sb     vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzc4   sb     vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzcb1  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ copy of xcpzb
xcpzcb2  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzcb3  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzcb4  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzcb5  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ unit
xcpzcb6  pzcc   vss               cap_cmim w=36.6u l=36.6u          $ unit
xspzccn  pzcc   rb    sb     vss  sg13_lv_nmos w=20u l=0.13u ng=10  $ copy of xspzc
xspzccp  pzcc   ra    sb     vdd  sg13_lv_pmos w=40u l=0.13u ng=20  $ PMOS half, twice the NMOS
xtpzcc   pzcc   ra    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* G1 = Cpz/C1 and tau1 = R1 C1. In range B tau1 is several times the biquad
* poles, which lowers the noise of R1 and lets the biquad run at a lower
* gain. Range A keeps a shorter tau1, because a faster biquad pulse drives
* the driver into compression at slow_cold.
xr1a     outn   sa    vss         rppd w=1u l=168.2u b=0            $ both ranges, 43.3 kohm
xr1xa    outn   r1xa  vss         rppd w=1u l=278u b=0              $ added in range A, 72 kohm
xsr1an   r1xa   ra    sa     vss  sg13_lv_nmos w=8u l=0.13u ng=4    $ near vcm, wide so Ron stays under 1 % of 72 kohm at slow_cold
xsr1ap   r1xa   rb    sa     vdd  sg13_lv_pmos w=16u l=0.13u ng=8   $ PMOS half, twice the NMOS
xc1a     outn   sa                cap_cmim w=39.13u l=39.13u        $ range A, 2.3 pF
xc1xa1   outn   c1xa              cap_cmim w=25.83u l=25.83u        $ four more units, range B
xc1xa2   outn   c1xa              cap_cmim w=25.83u l=25.83u        $ unit
xc1xa3   outn   c1xa              cap_cmim w=25.83u l=25.83u        $ unit
xc1xa4   outn   c1xa              cap_cmim w=25.83u l=25.83u        $ unit
xsc1an   c1xa   rb    sa     vss  sg13_lv_nmos w=32u l=0.13u ng=16  $ range B switch near vcm, Ron C under 1 ns at slow_cold
xsc1ap   c1xa   ra    sa     vdd  sg13_lv_pmos w=64u l=0.13u ng=32  $ PMOS half, twice the NMOS
xtc1an   c1xa   ra    outn   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units
xtc1ap   c1xa   rb    outn   vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xr1b     outp   sb    vss         rppd w=1u l=168.2u b=0            $ matched to xr1a
xr1xb    outp   r1xb  vss         rppd w=1u l=278u b=0              $ matched to xr1xa
xsr1bn   r1xb   ra    sb     vss  sg13_lv_nmos w=8u l=0.13u ng=4    $ matched switch
xsr1bp   r1xb   rb    sb     vdd  sg13_lv_pmos w=16u l=0.13u ng=8   $ PMOS half, twice the NMOS
xc1b     outp   sb                cap_cmim w=39.13u l=39.13u        $ matched to xc1a
xc1xb1   outp   c1xb              cap_cmim w=25.83u l=25.83u        $ unit
xc1xb2   outp   c1xb              cap_cmim w=25.83u l=25.83u        $ unit
xc1xb3   outp   c1xb              cap_cmim w=25.83u l=25.83u        $ unit
xc1xb4   outp   c1xb              cap_cmim w=25.83u l=25.83u        $ unit
xsc1bn   c1xb   rb    sb     vss  sg13_lv_nmos w=32u l=0.13u ng=16  $ matched switch
xsc1bp   c1xb   ra    sb     vdd  sg13_lv_pmos w=64u l=0.13u ng=32  $ PMOS half, twice the NMOS
xtc1bn   c1xb   ra    outp   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ matched switch
xtc1bp   c1xb   rb    outp   vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xm1a     d1a    sa    tail   vss  sg13_lv_nmos w=96u l=1.4u ng=16   $ weak inversion, large area for 1/f
xm1b     d1b    sb    tail   vss  sg13_lv_nmos w=96u l=1.4u ng=16   $ matched to xm1a
xmtail   tail   nb    vss    vss  sg13_lv_nmos w=40u l=1u ng=10     $ 10 units, 100 uA
xm3a     d1a    cm1   vdd    vdd  sg13_lv_pmos w=48u l=2u ng=8      $ long load, 50 uA
xm3b     d1b    cm1   vdd    vdd  sg13_lv_pmos w=48u l=2u ng=8      $ matched to xm3a
xrcm1a   d1a    cm1   vss         rppd w=0.5u l=192u b=0            $ sets the stage-one common mode, 100 kohm
xrcm1b   d1b    cm1   vss         rppd w=0.5u l=192u b=0            $ matched to xrcm1a

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm4a     da     d1a   vdd    vdd  sg13_lv_pmos w=48u l=2u ng=8      $ scaled copy of xm3a, 50 uA
xm4b     db     d1b   vdd    vdd  sg13_lv_pmos w=48u l=2u ng=8      $ matched to xm4a
* The inputs take their common mode from the outputs, so with the outputs
* low the pair and the sources stay off. xmsua and xmsub lift the outputs
* out of that state.
xmsua    da     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ start-up source, 5 uA
xmsub    db     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ matched to xmsua
xm5a     da     cmc   vss    vss  sg13_lv_nmos w=4u l=1u ng=4       $ common-mode controlled sink
xm5b     db     cmc   vss    vss  sg13_lv_nmos w=4u l=1u ng=4       $ matched to xm5a
* A second sink per side follows d1 above about 100 kHz, so the output
* pulls as hard as it pushes. xmabm mirrors the common-mode error current.
xm5pa    da     sga   vss    vss  sg13_lv_nmos w=12u l=1u ng=6      $ push-pull sink, 30 uA
xm5pb    db     sgb   vss    vss  sg13_lv_nmos w=12u l=1u ng=6      $ matched to xm5pa
xrga     ibf    sga   vss         rhigh w=0.5u l=460u b=0           $ sink gate bias, 1.5 Mohm
xrgb     ibf    sgb   vss         rhigh w=0.5u l=460u b=0           $ matched to xrga
xcga     d1a    sga               cap_cmim w=25.8u l=25.8u          $ sink gate coupling, 1 pF
xcgb     d1b    sgb               cap_cmim w=25.8u l=25.8u          $ matched to xcga
xmabd    ibf    ibf   vss    vss  sg13_lv_nmos w=2u l=1u ng=1       $ half-unit diode, 5 uA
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
* The pull-up holds the outputs about 50 mV under vcm, so that the rising
* output and the input pair keep their headroom at 1.14 V in range A.
xrcmu    vdd    cms   vss         rppd w=0.5u l=685u b=0            $ 0.36 Mohm, ratio to xrsna sets the shift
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

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_sa    sa     vss               10f                               $ wire estimate
Cw_sb    sb     vss               10f                               $ wire estimate
Cw_d1a   d1a    vss               5f                                $ wire estimate
Cw_d1b   d1b    vss               5f                                $ wire estimate
Cw_outp  outp   vss               10f                               $ wire estimate
Cw_outn  outn   vss               10f                               $ wire estimate
Cw_refb  refb   vss               5f                                $ wire estimate
Cw_rfo   rfo    vss               5f                                $ wire estimate
Cw_rbo   rbo    vss               5f                                $ wire estimate

.ends shaper1
