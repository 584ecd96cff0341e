startup -- bias start-up after a supply ramp
* ==============================================================================
* startup.sp -- bias start-up after a supply ramp
* ==============================================================================
.param pol=0

* ------------------------------------------------------------------------------
* Supply ramp and mode inputs
* ------------------------------------------------------------------------------
.subckt mode_inverter a y vdd vss
xmn     y      a      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
xmp     y      a      vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
.ends mode_inverter

vdd      vdd     0  pwl(0 0  2u 0  12u {vdd})
vpol     pol_in  0  pwl(0 0  2u 0  12u {pol*vdd})
xinvpn   pol_in  pn  vdd  0  mode_inverter
xinvpp   pn      pp  vdd  0  mode_inverter

* ------------------------------------------------------------------------------
* Bias with a diode load on every output
* ------------------------------------------------------------------------------
xbias    vdd  0  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv  bias
vcsa     ib_csa  load_csa  0
vsh1     ib_sh1  load_sh1  0
vbq      ib_bq   load_bq   0
vdrv     ib_drv  load_drv  0
xmcsa    load_csa  load_csa  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmsh1    load_sh1  load_sh1  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmbq     load_bq   load_bq   0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmdrv    load_drv  load_drv  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Second bias, solved from the zero-current state
* ------------------------------------------------------------------------------
* A supply ramp can start the core through junction and gate currents alone,
* and so can leakage, within a few microseconds. This copy sits on a steady
* supply with its core held in the zero-current state while the operating
* point is solved. Released at the start of the transient, it must reach
* half its current within 0.5 us, which only the start-up device achieves.
vdd_held  vdd_held  0  {vdd}
xheld     vdd_held  0  pn_held  pp_held  vcm_held  vref_held  held_csa  held_sh1  held_bq  held_drv  bias
vpn_held  pn_held   0  {(1-pol)*vdd}
vpp_held  pp_held   0  {pol*vdd}
vheld     held_csa  held_load  0
xmheld    held_load  held_load  0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmheld1   held_sh1   held_sh1   0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmheld2   held_bq    held_bq    0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
xmheld3   held_drv   held_drv   0  0  sg13_lv_nmos  w=4u  l=0.5u  ng=1
.ic v(xheld.nbias)=0 v(xheld.pbias)={vdd}

.control
tran 20n 60u
meas tran t_held when i(vheld)=5u cross=1
meas tran i_csa avg i(vcsa) from=50u to=60u
meas tran i_sh1 avg i(vsh1) from=50u to=60u
meas tran i_bq  avg i(vbq)  from=50u to=60u
meas tran i_drv avg i(vdrv) from=50u to=60u

* The nominal output is 10 uA, so start-up is judged at 5 uA on the weakest output.
let least = i_csa
let held_ns = t_held*1e9
echo "held_start_ns = $&held_ns"
if i_sh1 < least
  let least = i_sh1
end
if i_bq < least
  let least = i_bq
end
if i_drv < least
  let least = i_drv
end
let least_ua = least*1e6
let csa_ua = i_csa*1e6
if (least_ua >= 5) & (held_ns < 500)
  echo "started = 1"
else
  echo "started = 0"
end
echo "bias_ua = $&csa_ua"
.endc
.end
