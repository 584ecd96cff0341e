loop_driver -- loop gain of the ADC driver
* ==============================================================================
* loop_driver.sp -- driver loop gain, differential and common mode
* ==============================================================================
.param range=0 pol=0

.include benches/fixtures/sar_load.spice

* ------------------------------------------------------------------------------
* Setup with injection sources
* ------------------------------------------------------------------------------
* Each loop is broken between the output stage (outp, outn) and the feedback
* and sense networks (senp, senn). Every copy has its own bias cell, because
* vcm is a high-impedance node and a shared one would couple the copies.
* The n side of each injection is turned by phase: 180 for the differential
* loop, 0 for the common-mode loop.
.subckt loop_setup vdd vss range pol vac=0 iac=0 phase=0
xrange_n  ra  range  vss  vss  sg13_lv_nmos  w=1u  l=0.13u
xrange_p  ra  range  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
xra_n     rb  ra     vss  vss  sg13_lv_nmos  w=1u  l=0.13u
xra_p     rb  ra     vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
xpol_n    pn  pol    vss  vss  sg13_lv_nmos  w=1u  l=0.13u
xpol_p    pn  pol    vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
xpn_n     pp  pn     vss  vss  sg13_lv_nmos  w=1u  l=0.13u
xpn_p     pp  pn     vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u

xbias    vdd  vss  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv  bias
xshaper  vref  vref  sh_p  sh_n  vcm  vdd  vss  ib_sh1  ra  rb                     shaper1
xbiquad  sh_p  sh_n  bq_p  bq_n  vcm  vdd  vss  ib_bq   ra  rb                     biquad
xdriver  bq_p  bq_n  outp  outn  vcm  vdd  vss  ib_drv  pn  pp  ra  rb  senp  senn  driver
vcsa     ib_csa  vss  dc 0

xload_p  outp  vdd  vss  sar_load
xload_n  outn  vdd  vss  sar_load

vbreak_p  senp  outp  dc 0  ac {vac/2}  0
vbreak_n  senn  outn  dc 0  ac {vac/2}  {phase}
iinject_p vss   senp  dc 0  ac {iac/2}  0
iinject_n vss   senn  dc 0  ac {iac/2}  {phase}
.ends loop_setup

* ------------------------------------------------------------------------------
* Supplies and modes
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vrange range  0  {range*vdd}
vpol   pol    0  {pol*vdd}

xdv  vdd  vss  range  pol  loop_setup  vac=1  phase=180
xdi  vdd  vss  range  pol  loop_setup  iac=1  phase=180
xcv  vdd  vss  range  pol  loop_setup  vac=1  phase=0
xci  vdd  vss  range  pol  loop_setup  iac=1  phase=0

.save v(xdv.outp) v(xdv.outn) v(xdv.senp) v(xdv.senn) i(v.xdi.vbreak_p) i(v.xdi.vbreak_n)
.save v(xcv.outp) v(xcv.outn) v(xcv.senp) v(xcv.senn) i(v.xci.vbreak_p) i(v.xci.vbreak_n)

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------
* Tv = -v(out)/v(sen) and Ti = i(out)/i(sen), where i(out) is the current
* through the break and i(sen) = 1 - i(out) the rest of the injected current.
* T = (Tv Ti - 1)/(Tv + Ti + 2). The margin is read at every unity crossing of
* |T| on the unwrapped phase, and a loop with no crossing suppresses pm_deg.
.control
set units=degrees
let least = 1000
let crossings = 0
let missing = 0

foreach polarity 0 1
  foreach rangebit 0 1
    alterparam pol = $polarity
    alterparam range = $rangebit
    reset
    ac dec 40 10k 10g

    let tvd = -(v(xdv.outp) - v(xdv.outn)) / (v(xdv.senp) - v(xdv.senn))
    let iyd = i(v.xdi.vbreak_p) - i(v.xdi.vbreak_n)
    let tid = iyd / (1 - iyd)
    let tvc = -(v(xcv.outp) + v(xcv.outn)) / (v(xcv.senp) + v(xcv.senn))
    let iyc = i(v.xci.vbreak_p) + i(v.xci.vbreak_n)
    let tic = iyc / (1 - iyc)
    let td = (tvd * tid - 1) / (tvd + tid + 2)
    let tc = (tvc * tic - 1) / (tvc + tic + 2)

    foreach loop td tc
      let gain = abs($loop)
      let phase = cph($loop)
      let count = length(gain)
      let found = 0
      let k = 1
      while k < count
        if ((gain[k-1] - 1) * (gain[k] - 1)) <= 0
          if gain[k-1] <> gain[k]
            let share = (gain[k-1] - 1) / (gain[k-1] - gain[k])
            let margin = 180 + phase[k-1] + share * (phase[k] - phase[k-1])
            let unity = frequency[k-1] * (frequency[k] / frequency[k-1]) ^ share
            echo "loop $loop pol $polarity range $rangebit: margin $&margin deg at $&unity Hz"
            let found = found + 1
            if margin < least
              let least = margin
            end
          end
        end
        let k = k + 1
      end
      if found = 0
        echo "loop $loop pol $polarity range $rangebit: no unity crossing"
        let missing = missing + 1
      end
      let crossings = crossings + found
    end
  end
end

if missing = 0
  if crossings > 0
    echo "pm_deg = $&least"
  end
end
.endc

.end
