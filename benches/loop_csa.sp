loop_csa -- CSA loop gain by double injection, both polarities
* ==============================================================================
* loop_csa.sp -- CSA loop gain by double injection
* ==============================================================================
.param cdet=0 range=0 pol=0

.include ip/csa.spice
.include benches/fixtures/detector.spice

* ------------------------------------------------------------------------------
* Supplies and mode decoding
* ------------------------------------------------------------------------------
.subckt mode_inverter a y vdd vss
xmn     y      a      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
xmp     y      a      vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
.ends mode_inverter

vdd      vdd       0  {vdd}
vrange   range_in  0  {range*vdd}
vpol     pol_in    0  {pol*vdd}
xinvra   range_in  ra  vdd  0  mode_inverter
xinvrb   ra        rb  vdd  0  mode_inverter
xinvpn   pol_in    pn  vdd  0  mode_inverter
xinvpp   pn        pp  vdd  0  mode_inverter

* ------------------------------------------------------------------------------
* Bias, detector and next stage
* ------------------------------------------------------------------------------
xbias    vdd  0  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv  bias
xmbq     ib_bq   ib_bq   0  0  sg13_lv_nmos  w=2u  l=1u  ng=1
xmdrv    ib_drv  ib_drv  0  0  sg13_lv_nmos  w=2u  l=1u  ng=1

xdet     in  inject  0  detector  cdet={cdet}
vinject  inject  0  0

xsh      csa_out  vref  outp  outn  vcm  vdd  0  ib_sh1  ra  rb  shaper1

* ------------------------------------------------------------------------------
* CSA opened between core and feedback network
* ------------------------------------------------------------------------------
xcbias   ib_csa  pbf  ibf  pcasf  freff  ncasmf  nf  vdd  0  csa_bias
xcore    in  vref  core_out  x  vdd  0  pbf  ibf  pcasf  freff  ncasmf  nf  csa_core
vbreak   core_out  fb  dc 0  ac 0
iinject  0  fb  dc 0  ac 0
xfb      in  fb  csa_out  x  vdd  0  ra  rb  csa_feedback

.control
let pm_least = 1000
let unity_missing = 0
let op_bad = 0

foreach polarity 0 1
  alterparam pol = $polarity
  reset

  * A failed operating point falls back to a transient one, which leaves the
  * 1 ms reference filter unsettled. Check that the loop sits at vref.
  op
  let input_error = abs(v(in) - v(vref))
  let filter_drop = abs(v(vref) - v(xbias.vraw))
  if (input_error > 0.02) | (filter_drop > 0.08)
    echo "pol $polarity: operating point off, input $&input_error V, filter $&filter_drop V"
    let op_bad = 1
  end

  * voltage injection
  alter vbreak acmag = 1
  alter iinject acmag = 0
  ac dec 50 1k 10g
  let tv = -v(core_out)/v(fb)
  set voltage_plot = $curplot

  * current injection
  alter vbreak acmag = 0
  alter iinject acmag = 1
  ac dec 50 1k 10g
  let ti = -i(vbreak)/(i(vbreak) + 1)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = mag(loop)
  let phase_deg = cph(loop)*180/pi

  * least margin over every unity crossing
  let crossings = 0
  let k = 1
  let points = length(magnitude)
  while k < points
    let m0 = magnitude[k-1]
    let m1 = magnitude[k]
    if ((m0 - 1)*(m1 - 1) <= 0) & (m0 <> m1)
      let share = (1 - m0)/(m1 - m0)
      let margin = 180 + phase_deg[k-1] + share*(phase_deg[k] - phase_deg[k-1])
      let f_cross = frequency[k-1] + share*(frequency[k] - frequency[k-1])
      echo "pol $polarity: unity crossing at $&f_cross Hz, margin $&margin deg"
      if margin < pm_least
        let pm_least = margin
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if crossings = 0
    echo "pol $polarity: no unity crossing"
    let unity_missing = 1
  end
end

if (unity_missing = 0) & (op_bad = 0)
  echo "pm_deg = $&pm_least"
end
.endc
.end
