* ==============================================================================
* driver.spice -- ADC driver with the last shaping pole
* ==============================================================================

.subckt driver inp inn outp outn vcm vdd vss ib pn pp ra rb senp senn

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xbias      ib       ib       vss      vss  sg13_lv_nmos  w=4u     l=2u    ng=1   $ unit diode, 10 uA
xbias_r    ib       nbias    vss      rppd      w=1u     l=193u  b=0              $ 50 kOhm, bias noise filter
xbias_c    nbias    vss      cap_cmim           w=36.5u  l=36.5u                  $ 2 pF, pole near 1.6 MHz
xtail      tail     nbias    vss      vss  sg13_lv_nmos  w=72u    l=2u    ng=18  $ 18 units, 180 uA, slews the Miller caps
xcm_tail_a ctail_a  nbias    vss      vss  sg13_lv_nmos  w=8u     l=2u    ng=2   $ 2 units, 20 uA
xcm_tail_b ctail_b  nbias    vss      vss  sg13_lv_nmos  w=8u     l=2u    ng=2   $ 2 units, 20 uA

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* The pair runs at more current than its gm needs, so that a full-scale
* pulse at slow_cold does not steer it off while it charges the Miller
* capacitors. The source resistors bring gm back to that of 70 uA a side.
xpair_p    d1n      sump     srcp     vss  sg13_lv_nmos  w=200u   l=2u    ng=20  $ weak inversion, low 1/f
xpair_n    d1p      sumn     srcn     vss  sg13_lv_nmos  w=200u   l=2u    ng=20  $ matched to xpair_p
xdegen_p   srcp     tail     vss      rppd      w=4u     l=1.27u b=0              $ 86 Ohm, gm of 70 uA a side
xdegen_n   srcn     tail     vss      rppd      w=4u     l=1.27u b=0              $ matched to xdegen_p
xload_p    d1p      cmctl    vdd      vdd  sg13_lv_pmos  w=72u    l=3u    ng=9   $ 4.5 CMFB diodes, 90 uA, low gm
xload_n    d1n      cmctl    vdd      vdd  sg13_lv_pmos  w=72u    l=3u    ng=9   $ matched to xload_p

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
* The sink gates follow d1 through xfeed_c, so the sinks push and pull. The
* output and Miller capacitors must be slewed at full scale in range A, which
* a fixed 60 uA sink cannot do.
xout_p     outp     d1p      vdd      vdd  sg13_lv_pmos  w=80u    l=0.5u  ng=10  $ 60 uA, gm near 1 mS
xout_n     outn     d1n      vdd      vdd  sg13_lv_pmos  w=80u    l=0.5u  ng=10  $ matched to xout_p
xsink_p    outp     sgate_p  vss      vss  sg13_lv_nmos  w=24u    l=2u    ng=6   $ 6 units, 60 uA
xsink_n    outn     sgate_n  vss      vss  sg13_lv_nmos  w=24u    l=2u    ng=6   $ matched to xsink_p
xfeed_rp   nbias    sgate_p  vss      rhigh     w=0.5u   l=368u  b=0              $ 1 MOhm, sink gate bias
xfeed_rn   nbias    sgate_n  vss      rhigh     w=0.5u   l=368u  b=0              $ matched to xfeed_rp
xfeed_cp   d1p      sgate_p  cap_cmim           w=31.6u  l=31.6u                  $ 1.5 pF, 100 kHz corner
xfeed_cn   d1n      sgate_n  cap_cmim           w=31.6u  l=31.6u                  $ matched to xfeed_cp
xzero_p    d1p      cz_p     vss      rppd      w=1u     l=2u    b=0              $ 0.56 kOhm, Miller zero
xzero_n    d1n      cz_n     vss      rppd      w=1u     l=2u    b=0              $ matched to xzero_p
xmiller_p  cz_p     outp     cap_cmim           w=73u    l=73u                    $ 8 pF, sets the noise bandwidth
xmiller_n  cz_n     outn     cap_cmim           w=73u    l=73u                    $ matched to xmiller_p

* Output shunt
* The shunt limits the output stage noise above the loop bandwidth, where the
* output impedance would otherwise stay near 1/gm out to about 1 GHz.
xshunt_p1  outp     vss      cap_cmim           w=63u    l=63u                    $ 6 pF, half the shunt
xshunt_p2  outp     vss      cap_cmim           w=63u    l=63u                    $ 6 pF, half the shunt
xshunt_n1  outn     vss      cap_cmim           w=63u    l=63u                    $ matched to xshunt_p1
xshunt_n2  outn     vss      cap_cmim           w=63u    l=63u                    $ matched to xshunt_p2

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
xsense_p   senp     cmsense  vss      rppd      w=1u     l=385u  b=0              $ 100 kOhm, light output load
xsense_n   senn     cmsense  vss      rppd      w=1u     l=385u  b=0              $ matched to xsense_p
xsense_cp  senp     cmsense  cap_cmim           w=25.8u  l=25.8u                  $ 1 pF, cancels the gate pole
xsense_cn  senn     cmsense  cap_cmim           w=25.8u  l=25.8u                  $ matched to xsense_cp
xcm_a      cmctl    cmsense  ctail_a  vss  sg13_lv_nmos  w=56u    l=2u    ng=8   $ current density near the pair's
xcm_b      cmref    vcm      ctail_b  vss  sg13_lv_nmos  w=56u    l=2u    ng=8   $ matched to xcm_a
xcm_degen  ctail_a  ctail_b  vss      rppd      w=1u     l=164.8u b=0             $ 43 kOhm, common-mode loop gain
xcm_diode  cmctl    cmctl    vdd      vdd  sg13_lv_pmos  w=16u    l=3u    ng=2   $ 20 uA, two load fingers
xcm_dummy  cmref    cmref    vdd      vdd  sg13_lv_pmos  w=16u    l=3u    ng=2   $ matches xcm_diode

* ------------------------------------------------------------------------------
* Gain network
* ------------------------------------------------------------------------------
* The inputs are crossed (inn drives sump), so the stage is non-inverting. xin
* is set below 5 kOhm to make up for the finite loop gain, which leaves the
* gain from the input pins within 0.1 % of 2 at 27 C.
xin_p      inn      sump     vss      rppd      w=2u     l=37.7u b=0              $ 4.9 kOhm, biquad load
xin_n      inp      sumn     vss      rppd      w=2u     l=37.7u b=0              $ matched to xin_p
xfb_p      senp     sump     vss      rppd      w=2u     l=77.1u b=0              $ 10 kOhm, gain 2
xfb_n      senn     sumn     vss      rppd      w=2u     l=77.1u b=0              $ matched to xfb_p

* ------------------------------------------------------------------------------
* Shaping pole
* ------------------------------------------------------------------------------
* Rf times the capacitors is 40 ns and 85 ns, set by the peaking times at
* slow_cold and fast_hot, because the loop adds a delay of its own. The range B
* capacitor is switched at the summing node, which stays at vcm, and its free
* plate is shorted to senp in range A.
xfbc_p     senp     sump     cap_cmim           w=55.4u  l=55.4u                  $ 4.6 pF, range A
xfbc_n     senn     sumn     cap_cmim           w=55.4u  l=55.4u                  $ matched to xfbc_p
xfbx_p     senp     fbx_p    cap_cmim           w=51.0u  l=51.0u                  $ 3.9 pF, added in range B
xfbx_n     senn     fbx_n    cap_cmim           w=51.0u  l=51.0u                  $ matched to xfbx_p
xsbn_p     fbx_p    rb       sump     vss  sg13_lv_nmos  w=32u    l=0.13u ng=8   $ range B switch at vcm, under 2 ns at slow_cold
xsbp_p     fbx_p    ra       sump     vdd  sg13_lv_pmos  w=64u    l=0.13u ng=16  $ range B switch
xsbn_n     fbx_n    rb       sumn     vss  sg13_lv_nmos  w=32u    l=0.13u ng=8   $ matched to xsbn_p
xsbp_n     fbx_n    ra       sumn     vdd  sg13_lv_pmos  w=64u    l=0.13u ng=16  $ matched to xsbp_p
xsan_p     fbx_p    ra       senp     vss  sg13_lv_nmos  w=1u     l=0.13u ng=1   $ idle plate tie, no current
xsap_p     fbx_p    rb       senp     vdd  sg13_lv_pmos  w=2u     l=0.13u ng=1   $ idle plate tie
xsan_n     fbx_n    ra       senn     vss  sg13_lv_nmos  w=1u     l=0.13u ng=1   $ matched to xsan_p
xsap_n     fbx_n    rb       senn     vdd  sg13_lv_pmos  w=2u     l=0.13u ng=1   $ matched to xsap_p

* ------------------------------------------------------------------------------
* Baseline by polarity
* ------------------------------------------------------------------------------
* Each xref end is switched to vdd or vss, so (vdd/2)/xref flows into one
* summing node and out of the other. The baseline is 0.42 vdd, which keeps it
* inside the SAR window at 1.32 V. It is taken from the supply alone because a
* bias-current term brings the bias cell's 1/f noise straight to the output.
xref_p     refp     sump     vss      rppd      w=1u     l=90.0u b=0              $ 22.9 kOhm, 0.505 V baseline at 1.2 V
xref_n     refn     sumn     vss      rppd      w=1u     l=90.0u b=0              $ matched to xref_p
xrefp_up   refp     pp       vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u ng=2   $ on for pn, 28 uA at 10 mV
xrefp_dn   refp     pp       vss      vss  sg13_lv_nmos  w=4u     l=0.13u ng=1   $ on for pp
xrefn_up   refn     pn       vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u ng=2   $ on for pp
xrefn_dn   refn     pn       vss      vss  sg13_lv_nmos  w=4u     l=0.13u ng=1   $ on for pn

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cw_sump    sump     vss      10f                                                  $ wire estimate
Cw_sumn    sumn     vss      10f                                                  $ wire estimate
Cw_d1p     d1p      vss      5f                                                   $ wire estimate
Cw_d1n     d1n      vss      5f                                                   $ wire estimate
Cw_fbx_p   fbx_p    vss      5f                                                   $ wire estimate
Cw_fbx_n   fbx_n    vss      5f                                                   $ wire estimate
Cw_sgate_p sgate_p  vss      5f                                                   $ wire estimate
Cw_sgate_n sgate_n  vss      5f                                                   $ wire estimate
Cw_cmsense cmsense  vss      5f                                                   $ wire estimate
Cw_cmctl   cmctl    vss      5f                                                   $ wire estimate
Cw_outp    outp     vss      20f                                                  $ wire estimate
Cw_outn    outn     vss      20f                                                  $ wire estimate
.ends driver
