* ==============================================================================
* shaper1.spice -- pole-zero and first two-pole shaper
* ==============================================================================

.subckt shaper1 in ref outp outn vcm vdd vss ib ra rb

* ------------------------------------------------------------------------------
* Pole-zero network
* ------------------------------------------------------------------------------
* Units match the CSA feedback pair: Rpz = Rf/4 and Cpz = 4 Cf in each range.
* A switched capacitor is shorted to its driven plate while it is out.
xrpz      in     sa    vss         rhigh w=0.5u l=231.5u b=0         $ one unit, 0.75 Mohm, range A
xrpzb1    in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ four units in parallel, range B
xrpzb2    in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzb3    in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzb4    in     pzr   vss         rhigh w=0.5u l=231.5u b=0         $ unit
xspzrn    pzr    rb    sa     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ range B switch, high-impedance path
xspzrp    pzr    ra    sa     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xcpz1     in     sa                cap_cmim w=18.3u l=18.3u          $ four units, 2.02 pF, range A
xcpz2     in     sa                cap_cmim w=18.3u l=18.3u          $ unit
xcpz3     in     sa                cap_cmim w=18.3u l=18.3u          $ unit
xcpz4     in     sa                cap_cmim w=18.3u l=18.3u          $ unit
xcpzb1    in     pzc               cap_cmim w=18.3u l=18.3u          $ sixteen more units, range B
xcpzb2    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb3    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb4    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb5    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb6    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb7    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb8    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb9    in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb10   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb11   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb12   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb13   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb14   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb15   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xcpzb16   in     pzc               cap_cmim w=18.3u l=18.3u          $ unit
xspzcn    pzc    rb    sa     vss  sg13_lv_nmos w=10u l=0.13u ng=5   $ keeps Ron Cpz near 1 ns
xspzcp    pzc    ra    sa     vdd  sg13_lv_pmos w=20u l=0.13u ng=10  $ PMOS half, twice the NMOS
xtpzcn    pzc    ra    in     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units
xtpzcp    pzc    rb    in     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Reference copy
* ------------------------------------------------------------------------------
* The reference filter of the bias cell cannot carry the copy network current,
* so the copy resistors hang on a local follower of ref. The copy capacitors
* go to vss to keep the input common-mode step off the CSA reference.
xmrt      rtail  pb    vdd    vdd  sg13_lv_pmos w=16u l=1u ng=4      $ four units, 20 uA
xmr1      rd     ref   rtail  vdd  sg13_lv_pmos w=20u l=0.5u ng=4    $ weak inversion, keeps headroom at 0.45 V
xmr2      rbo    refb  rtail  vdd  sg13_lv_pmos w=20u l=0.5u ng=4    $ matched to xmr1
xmr3      rd     rd    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ mirror load
xmr4      rbo    rd    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ matched to xmr3
xrsr      rbo    refb  vss         rppd w=2u l=2u b=0                $ loop injection point, as xrsa
xcrb      refb   vss               cap_cmim w=18.3u l=18.3u          $ follower load, 0.5 pF
xmpb      pb     ib    vss    vss  sg13_lv_nmos w=2u l=1u ng=1       $ half unit, 5 uA
xmpbd     pb     pb    vdd    vdd  sg13_lv_pmos w=4u l=1u ng=1       $ PMOS bias diode
xrpzc     refb   sb    vss         rhigh w=0.5u l=231.5u b=0         $ copy of xrpz
xrpzcb1   refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ copy of xrpzb
xrpzcb2   refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzcb3   refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ unit
xrpzcb4   refb   pzrc  vss         rhigh w=0.5u l=231.5u b=0         $ unit
xspzrcn   pzrc   rb    sb     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ copy of xspzr
xspzrcp   pzrc   ra    sb     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xcpzc1    sb     vss               cap_cmim w=18.3u l=18.3u          $ copy of xcpz
xcpzc2    sb     vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzc3    sb     vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzc4    sb     vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb1   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ copy of xcpzb
xcpzcb2   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb3   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb4   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb5   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb6   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb7   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb8   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb9   pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb10  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb11  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb12  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb13  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb14  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb15  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xcpzcb16  pzcc   vss               cap_cmim w=18.3u l=18.3u          $ unit
xspzccn   pzcc   rb    sb     vss  sg13_lv_nmos w=10u l=0.13u ng=5   $ copy of xspzc
xspzccp   pzcc   ra    sb     vdd  sg13_lv_pmos w=20u l=0.13u ng=10  $ PMOS half, twice the NMOS
xtpzcc    pzcc   ra    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* G1 = Cpz/C1 = 3 and tau1 = R1 C1 in both ranges.
xr1a      ob     sa    vss         rppd w=1u l=276.4u b=0            $ range A, 72 kohm
xr1xa     ob     r1xa  vss         rppd w=1u l=179u b=0              $ added in range B, 47 kohm
xsr1an    r1xa   rb    sa     vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ Ron under 1 % of R1
xsr1ap    r1xa   ra    sa     vdd  sg13_lv_pmos w=4u l=0.13u ng=2    $ PMOS half, twice the NMOS
xc1a      ob     sa                cap_cmim w=21.18u l=21.18u        $ range A, 0.673 pF
xc1xa1    ob     c1xa              cap_cmim w=21.18u l=21.18u        $ four more units, range B
xc1xa2    ob     c1xa              cap_cmim w=21.18u l=21.18u        $ unit
xc1xa3    ob     c1xa              cap_cmim w=21.18u l=21.18u        $ unit
xc1xa4    ob     c1xa              cap_cmim w=21.18u l=21.18u        $ unit
xsc1an    c1xa   rb    sa     vss  sg13_lv_nmos w=4u l=0.13u ng=2    $ range B switch
xsc1ap    c1xa   ra    sa     vdd  sg13_lv_pmos w=8u l=0.13u ng=4    $ PMOS half, twice the NMOS
xtc1an    c1xa   ra    ob     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle units
xtc1ap    c1xa   rb    ob     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS
xr1b      oa     sb    vss         rppd w=1u l=276.4u b=0            $ matched to xr1a
xr1xb     oa     r1xb  vss         rppd w=1u l=179u b=0              $ matched to xr1xa
xsr1bn    r1xb   rb    sb     vss  sg13_lv_nmos w=2u l=0.13u ng=1    $ matched switch
xsr1bp    r1xb   ra    sb     vdd  sg13_lv_pmos w=4u l=0.13u ng=2    $ PMOS half, twice the NMOS
xc1b      oa     sb                cap_cmim w=21.18u l=21.18u        $ matched to xc1a
xc1xb1    oa     c1xb              cap_cmim w=21.18u l=21.18u        $ unit
xc1xb2    oa     c1xb              cap_cmim w=21.18u l=21.18u        $ unit
xc1xb3    oa     c1xb              cap_cmim w=21.18u l=21.18u        $ unit
xc1xb4    oa     c1xb              cap_cmim w=21.18u l=21.18u        $ unit
xsc1bn    c1xb   rb    sb     vss  sg13_lv_nmos w=4u l=0.13u ng=2    $ matched switch
xsc1bp    c1xb   ra    sb     vdd  sg13_lv_pmos w=8u l=0.13u ng=4    $ PMOS half, twice the NMOS
xtc1bn    c1xb   ra    oa     vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ matched switch
xtc1bp    c1xb   rb    oa     vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xm1a      d1a    sa    tail   vss  sg13_lv_nmos w=48u l=0.7u ng=8    $ weak inversion, 4 nV/rtHz pair
xm1b      d1b    sb    tail   vss  sg13_lv_nmos w=48u l=0.7u ng=8    $ matched to xm1a
xmtail    tail   ib    vss    vss  sg13_lv_nmos w=32u l=1u ng=8      $ 8 units, 80 uA
xm3a      d1a    cm1   vdd    vdd  sg13_lv_pmos w=48u l=0.5u ng=8    $ wide load, 40 uA, low Vsg
xm3b      d1b    cm1   vdd    vdd  sg13_lv_pmos w=48u l=0.5u ng=8    $ matched to xm3a
xrcm1a    d1a    cm1   vss         rppd w=0.5u l=192u b=0            $ sets the stage-one common mode, 100 kohm
xrcm1b    d1b    cm1   vss         rppd w=0.5u l=192u b=0            $ matched to xrcm1a

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm4a      da     d1a   vdd    vdd  sg13_lv_pmos w=48u l=0.5u ng=8    $ scaled copy of xm3a, 40 uA
xm4b      db     d1b   vdd    vdd  sg13_lv_pmos w=48u l=0.5u ng=8    $ matched to xm4a
xm5a      da     cmc   vss    vss  sg13_lv_nmos w=8u l=1u ng=8       $ common-mode controlled sink
xm5b      db     cmc   vss    vss  sg13_lv_nmos w=8u l=1u ng=8       $ matched to xm5a
xrza      d1a    cza   vss         rppd w=1u l=23u b=0               $ left-half-plane Miller zero
xrzb      d1b    czb   vss         rppd w=1u l=23u b=0               $ matched to xrza
xcca      cza    da                cap_cmim w=18.3u l=18.3u          $ Miller capacitor, 0.5 pF
xccb      czb    db                cap_cmim w=18.3u l=18.3u          $ matched to xcca
* The loop testbenches inject across xrsa and xrsb and hold a replica of
* their geometry, so a change here goes there too.
xrsa      da     oa    vss         rppd w=2u l=2u b=0                $ output isolation, 0.3 kohm
xrsb      db     ob    vss         rppd w=2u l=2u b=0                $ matched to xrsa

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xrsna     oa     cms   vss         rppd w=0.5u l=192u b=0            $ output sense, 100 kohm
xrsnb     ob     cms   vss         rppd w=0.5u l=192u b=0            $ matched to xrsna
xcsna     oa     cms               cap_cmim w=8.2u l=8.2u            $ sense feed-forward, 0.1 pF
xcsnb     ob     cms               cap_cmim w=8.2u l=8.2u            $ matched to xcsna
xm6a      m6     cms   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1       $ error pair
xm6b      vdd    vcm   ctail  vss  sg13_lv_nmos w=4u l=1u ng=1       $ matched to xm6a
xmctail   ctail  ib    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ one unit, 10 uA
xm7       m6     m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2     $ low Vsg keeps xm6a saturated
xm8       cmc    m6    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2     $ mirror, 5 uA
xm9       cmc    cmc   vss    vss  sg13_lv_nmos w=1u l=1u ng=1       $ diode, 5 uA sets the sinks

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmbias    ib     ib    vss    vss  sg13_lv_nmos w=4u l=1u ng=1       $ unit diode, takes 10 uA from the bias cell

* ------------------------------------------------------------------------------
* Second pole
* ------------------------------------------------------------------------------
* The biquad input resistors load outp and outn, so the pole and the DC
* gain (0.8) count them.
xr2a      oa     outp  vss         rppd w=2u l=38.5u b=0             $ 5.0 kohm
xr2b      ob     outn  vss         rppd w=2u l=38.5u b=0             $ matched to xr2a
xc2       outp   outn              cap_cmim w=63.82u l=63.82u        $ range A, 6.11 pF differential
xc2x      outp   c2x               cap_cmim w=62.3u l=62.3u          $ added in range B
xsc2n     c2x    rb    outn   vss  sg13_lv_nmos w=4u l=0.13u ng=2    $ range B switch
xsc2p     c2x    ra    outn   vdd  sg13_lv_pmos w=8u l=0.13u ng=4    $ PMOS half, twice the NMOS
xtc2n     c2x    ra    outp   vss  sg13_lv_nmos w=1u l=0.13u ng=1    $ shorts the idle capacitor
xtc2p     c2x    rb    outp   vdd  sg13_lv_pmos w=2u l=0.13u ng=2    $ PMOS half, twice the NMOS

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_sa     sa     vss               10f                               $ wire estimate
Cw_sb     sb     vss               10f                               $ wire estimate
Cw_d1a    d1a    vss               5f                                $ wire estimate
Cw_d1b    d1b    vss               5f                                $ wire estimate
Cw_oa     oa     vss               10f                               $ wire estimate
Cw_ob     ob     vss               10f                               $ wire estimate
Cw_outp   outp   vss               5f                                $ wire estimate
Cw_outn   outn   vss               5f                                $ wire estimate
Cw_refb   refb   vss               5f                                $ wire estimate

.ends shaper1
