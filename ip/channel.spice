* ==============================================================================
* channel.spice -- schist-shaper channel, top level
* ==============================================================================
* Parent cell, included by the testbenches. The leaf blocks (bias, csa_core,
* shaper1, biquad, driver) come from their own files.

.include csa.spice

.subckt channel in outp outn range pol vdd vss

* ------------------------------------------------------------------------------
* Mode decode
* ------------------------------------------------------------------------------
* ra is high in range A, rb in range B; pn is high for negative charge, pp for
* positive charge. Each gate drives only transmission-gate gates.
xrange_n    ra     range  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  $ static input, minimum drive
xrange_p    ra     range  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  $ about equal rise and fall
xra_n       rb     ra     vss  vss  sg13_lv_nmos  w=1u  l=0.13u  $ buffers ra into rb
xra_p       rb     ra     vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
xpol_n      pn     pol    vss  vss  sg13_lv_nmos  w=1u  l=0.13u  $ static input, minimum drive
xpol_p      pn     pol    vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
xpn_n       pp     pn     vss  vss  sg13_lv_nmos  w=1u  l=0.13u  $ buffers pn into pp
xpn_p       pp     pn     vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u

* ------------------------------------------------------------------------------
* Signal chain
* ------------------------------------------------------------------------------
xbias    vdd  vss  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv          bias
xcsa     in         csa_out   vref  vdd  vss  ib_csa  ra  rb                  csa
xshaper  csa_out    vref  sh_p  sh_n  vcm  vdd  vss  ib_sh1  ra  rb           shaper1
xbiquad  sh_p  sh_n  bq_p  bq_n  vcm  vdd  vss  ib_bq   ra  rb                biquad
xdriver  bq_p  bq_n  outp  outn  vcm  vdd  vss  ib_drv  pn  pp  ra  rb  outp  outn  driver

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------
* Wire estimates for about 100 um of Metal2 between neighbouring blocks, and
* 300 um for the bias lines, which run the length of the channel.
cw_csa_out   csa_out  vss  15f   $ wire estimate
cw_vref      vref     vss  40f   $ wire estimate
cw_vcm       vcm      vss  40f   $ wire estimate
cw_sh_p      sh_p     vss  10f   $ wire estimate
cw_sh_n      sh_n     vss  10f   $ wire estimate
cw_bq_p      bq_p     vss  10f   $ wire estimate
cw_bq_n      bq_n     vss  10f   $ wire estimate
cw_ib_csa    ib_csa   vss  30f   $ wire estimate
cw_ib_sh1    ib_sh1   vss  30f   $ wire estimate
cw_ib_bq     ib_bq    vss  30f   $ wire estimate
cw_ib_drv    ib_drv   vss  30f   $ wire estimate
cw_ra        ra       vss  20f   $ wire estimate
cw_rb        rb       vss  20f   $ wire estimate
cw_pn        pn       vss  20f   $ wire estimate
cw_pp        pp       vss  20f   $ wire estimate
.ends channel
