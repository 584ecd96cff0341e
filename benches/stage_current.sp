stage_current -- idle supply current of shaper1, biquad and driver
* ==============================================================================
* stage_current.sp -- supply current of the later stages, from a transient
* ==============================================================================
* Each later stage has its own supply source. The 10 uA that the bias cell
* sends to each stage is counted in the bias cell, as in the power bench.
.param cdet=18.5p range=0 pol=0

.include ip/csa.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice

* ------------------------------------------------------------------------------
* Supplies and modes
* ------------------------------------------------------------------------------
.subckt mode_inverter a y vdd vss
xmn     y      a      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
xmp     y      a      vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
.ends mode_inverter

vdd       vdd       0    {vdd}
vshaper1  vdd       vsh  0
vbiquad   vdd       vbq  0
vdriver   vdd       vdr  0
vrange    range_in  0    {range*vdd}
vpol      pol_in    0    {pol*vdd}
xinv_ra   range_in  ra   vdd  0  mode_inverter
xinv_rb   ra        rb   vdd  0  mode_inverter
xinv_pn   pol_in    pn   vdd  0  mode_inverter
xinv_pp   pn        pp   vdd  0  mode_inverter

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
xbias    vdd  0  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv            bias
xdet     in  inject  0  detector  cdet={cdet}
vinject  inject  0  0
xcsa     in  csa_out  vref  vdd  0  ib_csa  ra  rb                           csa
xsh      csa_out  vref  sh_p  sh_n  vcm  vsh  0  ib_sh1  ra  rb              shaper1
xbq      sh_p  sh_n  bq_p  bq_n  vcm  vbq  0  ib_bq  ra  rb                  biquad
xdrv     bq_p  bq_n  outp  outn  vcm  vdr  0  ib_drv  pn  pp  ra  rb  outp  outn  driver
xloadp   outp  vdd  0  sar_load
xloadn   outn  vdd  0  sar_load

.save i(vshaper1) i(vbiquad) i(vdriver)

.control
tran 1n 2u
meas tran shaper1_current avg i(vshaper1) from=1u to=2u
meas tran biquad_current avg i(vbiquad) from=1u to=2u
meas tran driver_current avg i(vdriver) from=1u to=2u
let shaper1_ua = shaper1_current*1e6
let biquad_ua = biquad_current*1e6
let driver_ua = driver_current*1e6
let later_ma = (shaper1_current + biquad_current + driver_current)*1e3
print shaper1_ua biquad_ua driver_ua later_ma
.endc
.end
