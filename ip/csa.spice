* ==============================================================================
* csa.spice -- charge-sensitive amplifier with range-switched feedback
* ==============================================================================

.subckt csa in out ref vdd vss ib ra rb
xcbias  ib     pbf    ibf    pcasf  freff  ncasmf  nf  vdd  vss  csa_bias
xcore   in     ref    fb     x    vdd  vss  pbf  ibf  pcasf  freff  ncasmf  nf  csa_core
xfb     in     fb     out    x    vdd  vss  ra  rb  csa_feedback
.ends csa

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* Kept apart from csa so that the loop-gain testbench can open the loop between
* the core and this network without a copy of either.

.subckt csa_feedback in fb out x vdd vss ra rb

* Range A: 0.505 pF with 3 Mohm
xrf1    in     rfa    vss    rhigh w=0.5u l=231.5u b=0              $ unit, 0.75 Mohm
xrf2    rfa    rfb    vss    rhigh w=0.5u l=231.5u b=0              $ unit
xrf3    rfb    rfc    vss    rhigh w=0.5u l=231.5u b=0              $ unit
xrf4    rfc    fb     vss    rhigh w=0.5u l=231.5u b=0              $ unit, 3 Mohm in all
xcf     in     fb     cap_cmim w=18.3u l=18.3u                      $ unit, 0.505 pF

* Range B adds 2.02 pF and 1.2 Mohm
* The added capacitor is switched at its input plate, so range A leaves no idle
* capacitance on the input. In range A its open plate is tied to fb, not to
* ref, so it holds no charge and couples nothing into the filtered reference.
xrb     in     rbo    vss    rhigh w=0.5u l=370.4u b=0              $ 1.6 units, 0.86 Mohm with xrf1..4, eight times Rpz
xmrbn   rbo    rb     fb     vss  sg13_lv_nmos  w=2u   l=0.13u ng=1 $ small against 1.2 Mohm
xmrbp   rbo    ra     fb     vdd  sg13_lv_pmos  w=4u   l=0.13u ng=1 $ small against 1.2 Mohm
xcb1    cbin   fb     cap_cmim w=18.3u l=18.3u                      $ unit
xcb2    cbin   fb     cap_cmim w=18.3u l=18.3u                      $ unit
xcb3    cbin   fb     cap_cmim w=18.3u l=18.3u                      $ unit
xcb4    cbin   fb     cap_cmim w=18.3u l=18.3u                      $ unit, 2.02 pF in all
xmcbn   cbin   rb     in     vss  sg13_lv_nmos  w=80u  l=0.13u ng=16 $ about 50 ohm, keeps the loop pole high
xmcbp   cbin   ra     in     vdd  sg13_lv_pmos  w=8u   l=0.13u ng=2 $ helps near the top of the reference range
xmtan   cbin   ra     fb     vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 $ shorts the idle capacitor, static
xmtap   cbin   rb     fb     vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1 $ shorts the idle capacitor, static

* Range B compensation
* Range B at 0 pF feeds back 0.45 of the output against 0.14 in range A, so it
* needs 12 pF more on the cascode node x. The added capacitor is switched at
* its vss plate, where an NMOS switch is fully on. In range A that plate is
* held at x by a small gate that carries no signal current.
xccb1   x      ccb    cap_cmim w=63.2u l=63.2u                      $ 6 pF
xccb2   x      ccb    cap_cmim w=63.2u l=63.2u                      $ 6 pF, 12 pF in all
xmccb   ccb    rb     vss    vss  sg13_lv_nmos  w=40u  l=0.13u ng=8 $ about 30 ohm, zero above 600 MHz
xmcban  ccb    ra     x      vss  sg13_lv_nmos  w=1u   l=0.13u ng=1 $ holds the idle plate, static
xmcbap  ccb    rb     x      vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1 $ holds the idle plate, static
Cw_ccb  ccb    vss    10f                                           $ wire estimate

* Output isolation
* The pole-zero capacitor of the next stage (up to 10 pF) would put a pole
* on the follower inside the loop. The feedback is therefore taken before
* this resistor, and the load sees it in series.
xriso   fb     out    vss    rppd  w=4u  l=7.5u b=0                 $ 500 ohm, twice the follower 1/gm

Cw_in   in     vss    20f                                           $ wire estimate
Cw_fb   fb     vss    10f                                           $ wire estimate
Cw_cbin cbin   vss    10f                                           $ wire estimate
.ends csa_feedback
