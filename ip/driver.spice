* ==============================================================================
* driver.spice -- level-shifting differential ADC driver
* ==============================================================================
* The stage is a fully differential amplifier with rppd input and feedback
* resistors. Its inputs are crossed, so (outp - outn) follows +2 (inp - inn).
* The baseline is a current from the supply rails into the summing nodes
* through rref, so it scales with vdd (-0.55 V for pn, +0.55 V for pp at 1.2 V).
* The summing nodes sit at vcm, which keeps the amplifier's NMOS pair inside
* its common-mode range with the input swinging 0.25 V per side.
*
* The feedback and common-mode sense networks hang on senp and senn, which the
* parent ties to outp and outn. The split gives the loop-gain testbench a
* single wire to break in each loop.

.subckt driver inp inn outp outn vcm vdd vss ib pn pp senp senn

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xbias      ib     ib     vss    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ 10 uA unit, Vdsat near 0.1 V
xtail      tail   ib     vss    vss  sg13_lv_nmos  w=16u   l=0.5u  ng=4  $ 40 uA pair tail
xcm_tail_a ctail_a ib    vss    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ 10 uA CMFB tail
xcm_tail_b ctail_b ib    vss    vss  sg13_lv_nmos  w=4u    l=0.5u  ng=1  $ 10 uA CMFB tail
xsink_p    outp   ib     vss    vss  sg13_lv_nmos  w=32u   l=0.5u  ng=8  $ 80 uA output sink
xsink_n    outn   ib     vss    vss  sg13_lv_nmos  w=32u   l=0.5u  ng=8  $ 80 uA output sink

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xpair_p    d1n    sump   tail   vss  sg13_lv_nmos  w=20u   l=1u    ng=4  $ weak inversion, 20 um2 for offset
xpair_n    d1p    sumn   tail   vss  sg13_lv_nmos  w=20u   l=1u    ng=4  $ weak inversion, 20 um2 for offset
xload_p    d1p    cmctl  vdd    vdd  sg13_lv_pmos  w=8u    l=1u    ng=2  $ twice the CMFB diode, 20 uA
xload_n    d1n    cmctl  vdd    vdd  sg13_lv_pmos  w=8u    l=1u    ng=2  $ twice the CMFB diode, 20 uA

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xout_p     outp   d1p    vdd    vdd  sg13_lv_pmos  w=40u   l=0.25u ng=8  $ 80 uA, gm about 1 mS
xout_n     outn   d1n    vdd    vdd  sg13_lv_pmos  w=40u   l=0.25u ng=8  $ 80 uA, gm about 1 mS
xzero_p    d1p    cc_p   vss    rppd  w=1u  l=5.8u   b=0               $ 1.5 kOhm, nulls the Miller zero
xzero_n    d1n    cc_n   vss    rppd  w=1u  l=5.8u   b=0               $ 1.5 kOhm, nulls the Miller zero
xmiller_p  cc_p   outp   cap_cmim  w=14.8u  l=14.8u                     $ 0.33 pF Miller capacitor
xmiller_n  cc_n   outn   cap_cmim  w=14.8u  l=14.8u                     $ 0.33 pF Miller capacitor

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xsense_p   senp     cmsense  vss  rppd  w=1u  l=388u  b=0                $ 100 kOhm, light output load
xsense_n   senn     cmsense  vss  rppd  w=1u  l=388u  b=0                $ 100 kOhm, light output load
xsense_cp  senp     cmsense  cap_cmim  w=10u  l=10u                      $ 150 fF, bypasses the sense resistor
xsense_cn  senn     cmsense  cap_cmim  w=10u  l=10u                      $ 150 fF, bypasses the sense resistor
xcm_a      cmctl    cmsense  ctail_a  vss  sg13_lv_nmos  w=4u  l=0.5u  ng=2  $ small gate, keeps the sense pole high
xcm_b      cmref    vcm      ctail_b  vss  sg13_lv_nmos  w=4u  l=0.5u  ng=2  $ matches xcm_a
xcm_degen  ctail_a  ctail_b  vss  rppd  w=1u  l=38.7u  b=0              $ 10 kOhm, halves the common-mode loop gain
xcm_diode  cmctl    cmctl    vdd      vdd  sg13_lv_pmos  w=4u  l=1u    ng=1  $ sets the load gates
xcm_dump   cmref    cmref    vdd      vdd  sg13_lv_pmos  w=4u  l=1u    ng=1  $ balances the pair

* ------------------------------------------------------------------------------
* Gain network
* ------------------------------------------------------------------------------
xin_p      inn      sump     vss  rppd  w=1u  l=77.6u   b=0              $ 20 kOhm, biquad load and noise
xin_n      inp      sumn     vss  rppd  w=1u  l=77.6u   b=0              $ 20 kOhm, biquad load and noise
xfb_p      senp     sump     vss  rppd  w=1u  l=157.6u  b=0              $ 40 kOhm, gain 2
xfb_n      senn     sumn     vss  rppd  w=1u  l=157.6u  b=0              $ 40 kOhm, gain 2
xfbc_p     senp     sump     cap_cmim  w=5.7u  l=5.7u                      $ 49 fF, closed-loop pole near 80 MHz
xfbc_n     senn     sumn     cap_cmim  w=5.7u  l=5.7u                      $ 49 fF, closed-loop pole near 80 MHz

* ------------------------------------------------------------------------------
* Baseline by polarity
* ------------------------------------------------------------------------------
* Each rref end is switched to vdd or vss, so the baseline current is
* (vdd/2)/rref into one summing node and out of the other.
xref_p     refp     sump     vss  rppd  w=1u  l=337.8u  b=0              $ 87 kOhm, 0.55 V baseline
xref_n     refn     sumn     vss  rppd  w=1u  l=337.8u  b=0              $ 87 kOhm, 0.55 V baseline
xrefp_up   refp     pp       vdd    vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1  $ on for pn, 7 uA at under 10 mV
xrefp_dn   refp     pp       vss    vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  $ on for pp
xrefn_up   refn     pn       vdd    vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1  $ on for pp
xrefn_dn   refn     pn       vss    vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  $ on for pn

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_sump    sump     vss  5f                                              $ wire estimate
Cw_sumn    sumn     vss  5f                                              $ wire estimate
Cw_d1p     d1p      vss  5f                                              $ wire estimate
Cw_d1n     d1n      vss  5f                                              $ wire estimate
Cw_cmsense cmsense  vss  5f                                              $ wire estimate
Cw_cmctl   cmctl    vss  5f                                              $ wire estimate
Cw_outp    outp     vss  20f                                             $ wire estimate
Cw_outn    outn     vss  20f                                             $ wire estimate
.ends driver
