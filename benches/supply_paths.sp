supply_paths -- share of each block in the supply to output gain
* ==============================================================================
* supply_paths.sp -- supply rejection split by the vdd pin of each block
* ==============================================================================
* The channel is built from its blocks as in ip/channel.spice, with each vdd
* pin on a source of its own. All sources carry the same dc. csa_core and
* csa_bias share one source, because the bias line filters hold the PMOS gates
* of the core to vdd, and apart each one shows about 6 V/V that cancels. Each
* one in turn carries ac 1 while the others are quiet, so the shares add up, as
* complex numbers, to the total, which is also printed with every source at
* ac 1 and must match the supply bench. The total is printed once more with
* the driver's source quiet.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/csa.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbias      vdd_bias      0  dc {vdd} ac 0
vcsa       vdd_csa       0  dc {vdd} ac 0
vfeedback  vdd_feedback  0  dc {vdd} ac 0
vshaper1   vdd_shaper1   0  dc {vdd} ac 0
vbiquad    vdd_biquad    0  dc {vdd} ac 0
vdriver    vdd_driver    0  dc {vdd} ac 0
vline_ra   vdd_line_ra   0  dc {vdd} ac 0
vline_rb   vdd_line_rb   0  dc {vdd} ac 0
vline_pn   vdd_line_pn   0  dc {vdd} ac 0
vline_pp   vdd_line_pp   0  dc {vdd} ac 0
vsar_load  vdd_sar_load  0  dc {vdd} ac 0

* ------------------------------------------------------------------------------
* Mode pins and decode
* ------------------------------------------------------------------------------
vrange     range_pin  0  {range*vdd}
vpol       pol_pin    0  {pol*vdd}
rrange     range_pin  range  1k
rpol       pol_pin    pol    1k

xrange_n   ra  range  0            0            sg13_lv_nmos  w=1u  l=0.13u
xrange_p   ra  range  vdd_line_ra  vdd_line_ra  sg13_lv_pmos  w=2u  l=0.13u
xra_n      rb  ra     0            0            sg13_lv_nmos  w=1u  l=0.13u
xra_p      rb  ra     vdd_line_rb  vdd_line_rb  sg13_lv_pmos  w=2u  l=0.13u
xpol_n     pn  pol    0            0            sg13_lv_nmos  w=1u  l=0.13u
xpol_p     pn  pol    vdd_line_pn  vdd_line_pn  sg13_lv_pmos  w=2u  l=0.13u
xpn_n      pp  pn     0            0            sg13_lv_nmos  w=1u  l=0.13u
xpn_p      pp  pn     vdd_line_pp  vdd_line_pp  sg13_lv_pmos  w=2u  l=0.13u

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
vinject    inject  0  0
xdetector  in  inject  0  detector  cdet={cdet}

xbias      vdd_bias  0  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv  bias
xcbias     ib_csa  pbf  ibf  pcasf  freff  ncasmf  nf  vdd_csa  0  csa_bias
xcore      in  vref  fb  x  vdd_csa  0  pbf  ibf  pcasf  freff  ncasmf  nf  csa_core
xfb        in  fb  csa_out  x  vdd_feedback  0  ra  rb  csa_feedback
xshaper    csa_out  vref  sh_p  sh_n  vcm  vdd_shaper1  0  ib_sh1  ra  rb  shaper1
xbiquad    sh_p  sh_n  bq_p  bq_n  vcm  vdd_biquad  0  ib_bq  ra  rb  biquad
xdriver    bq_p  bq_n  outp  outn  vcm  vdd_driver  0  ib_drv  pn  pp  ra  rb  outp  outn  driver

xloadp     outp  vdd_sar_load  0  sar_load
xloadn     outn  vdd_sar_load  0  sar_load

* Wire estimates of ip/channel.spice
cw_csa_out  csa_out  0  15f
cw_vref     vref     0  40f
cw_vcm      vcm      0  40f
cw_sh_p     sh_p     0  10f
cw_sh_n     sh_n     0  10f
cw_bq_p     bq_p     0  10f
cw_bq_n     bq_n     0  10f
cw_ib_csa   ib_csa   0  30f
cw_ib_sh1   ib_sh1   0  30f
cw_ib_bq    ib_bq    0  30f
cw_ib_drv   ib_drv   0  30f
cw_ra       ra       0  20f
cw_rb       rb       0  20f
cw_pn       pn       0  20f
cw_pp       pp       0  20f

.save v(outp) v(outn)

.control
set sources = ( bias csa feedback shaper1 biquad driver line_ra line_rb line_pn line_pp sar_load )
set mode = a

* range A as mode A, then range B as mode B
repeat 2
  foreach source $sources
    alter v$source acmag = 1
    ac dec 1 1k 1meg
    let gain = mag(v(outp) - v(outn))
    let at_1k = gain[0]
    let at_1m = gain[3]
    echo {$source}_{$mode}_1k = $&at_1k
    echo {$source}_{$mode}_1m = $&at_1m
    alter v$source acmag = 0
  end

  foreach source $sources
    alter v$source acmag = 1
  end
  ac dec 1 1k 1meg
  let gain = mag(v(outp) - v(outn))
  let at_1k = gain[0]
  let at_1m = gain[3]
  echo total_{$mode}_1k = $&at_1k
  echo total_{$mode}_1m = $&at_1m

  alter vdriver acmag = 0
  ac dec 1 1k 1meg
  let gain = mag(v(outp) - v(outn))
  let at_1k = gain[0]
  let at_1m = gain[3]
  echo without_driver_{$mode}_1k = $&at_1k
  echo without_driver_{$mode}_1m = $&at_1m

  alterparam cdet = 40p
  alterparam range = 1
  alterparam pol = 1
  reset
  foreach source $sources
    alter v$source acmag = 0
  end
  set mode = b
end
.endc
.end
