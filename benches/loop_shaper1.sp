loop_shaper1 -- first shaper loop gains, every range and polarity
* ==============================================================================
* loop_shaper1.sp -- first shaper loop gains by double injection
* ==============================================================================
.param cdet=18.5e-12 range=0 pol=0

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
xinv_ra  range_in  ra  vdd  0  mode_inverter
xinv_rb  ra        rb  vdd  0  mode_inverter
xinv_pn  pol_in    pn  vdd  0  mode_inverter
xinv_pp  pn        pp  vdd  0  mode_inverter

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
xbias    vdd  0  pn  pp  vcm  vref  ib_csa  ib_sh1  ib_bq  ib_drv  bias
xdet     in  inject  0  detector  cdet={cdet}
vinject  inject  0  0
xcsa     in  csa_out  vref  vdd  0  ib_csa  ra  rb  csa
xsh      csa_out  vref  sh_p  sh_n  vcm  vdd  0  ib_sh1  ra  rb  shaper1
xbq      sh_p  sh_n  bq_p  bq_n  vcm  vdd  0  ib_bq  ra  rb  biquad
* The biquad inputs are the real load of the shaper outputs.

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* Each loop is opened at the 0.3 kohm isolation resistor behind an amplifier
* output (xrsa, xrsb and xrsr of shaper1). A series voltage source in front of
* that resistor equals a current source across it of v/Rs, so both injections
* of the double-injection method are made with current sources on the nets at
* either end, and the cell needs no test port. The replica below must keep the
* geometry of those resistors; it gives Rs at the same corner.
iv_a  xsh.da   sh_p    dc 0  ac 0
iv_b  xsh.db   sh_n    dc 0  ac 0
iv_r  xsh.rbo  xsh.refb  dc 0  ac 0
ii_a  0  xsh.da   dc 0  ac 0
ii_b  0  xsh.db   dc 0  ac 0
ii_r  0  xsh.rbo  dc 0  ac 0
xrs_copy  rs_a  rs_b  0  rppd  w=2u  l=2u  b=0
vrs_a     rs_a  0  dc 0.6  ac 1
vrs_b     rs_b  0  dc 0.6

.control
let pm_least = 1000
let missing = 0
foreach rng 0 1
  foreach polarity 0 1
    alterparam range = $rng
    alterparam pol = $polarity
    reset
    foreach code 0 1 2
      if $code eq 0
        set lname = differential
      end
      if $code eq 1
        set lname = common
      end
      if $code eq 2
        set lname = follower
      end
      * voltage injection
      alter ii_a acmag = 0
      alter ii_b acmag = 0
      alter ii_r acmag = 0
      alter iv_a acmag = 0
      alter iv_b acmag = 0
      alter iv_r acmag = 0
      alter ii_a acphase = 0
      alter ii_b acphase = 0
      alter ii_r acphase = 0
      alter iv_a acphase = 0
      alter iv_b acphase = 0
      alter iv_r acphase = 0
      if $code eq 0
        alter iv_a acmag = 1
        alter iv_b acmag = 1
        alter iv_b acphase = 180
      end
      if $code eq 1
        alter iv_a acmag = 1
        alter iv_b acmag = 1
      end
      if $code eq 2
        alter iv_r acmag = 1
      end
      ac dec 20 1e3 2e9
      let zs = 1/i(vrs_b)
      if $code eq 0
        let vret = v(xsh.da) - v(xsh.db)
        let vfwd = v(sh_p) - v(sh_n)
        let nsrc = 2
      end
      if $code eq 1
        let vret = v(xsh.da) + v(xsh.db)
        let vfwd = v(sh_p) + v(sh_n)
        let nsrc = 2
      end
      if $code eq 2
        let vret = v(xsh.rbo)
        let vfwd = v(xsh.refb)
        let nsrc = 1
      end
      let tv = -vret/(vret + nsrc*zs)
      set vplot = $curplot

      * current injection
      alter ii_a acmag = 0
      alter ii_b acmag = 0
      alter ii_r acmag = 0
      alter iv_a acmag = 0
      alter iv_b acmag = 0
      alter iv_r acmag = 0
      alter ii_a acphase = 0
      alter ii_b acphase = 0
      alter ii_r acphase = 0
      alter iv_a acphase = 0
      alter iv_b acphase = 0
      alter iv_r acphase = 0
      if $code eq 0
        alter ii_a acmag = 1
        alter ii_b acmag = 1
        alter ii_b acphase = 180
      end
      if $code eq 1
        alter ii_a acmag = 1
        alter ii_b acmag = 1
      end
      if $code eq 2
        alter ii_r acmag = 1
      end
      ac dec 20 1e3 2e9
      let zs = 1/i(vrs_b)
      if $code eq 0
        let vret = v(xsh.da) - v(xsh.db)
        let vfwd = v(sh_p) - v(sh_n)
        let nsrc = 2
      end
      if $code eq 1
        let vret = v(xsh.da) + v(xsh.db)
        let vfwd = v(sh_p) + v(sh_n)
        let nsrc = 2
      end
      if $code eq 2
        let vret = v(xsh.rbo)
        let vfwd = v(xsh.refb)
        let nsrc = 1
      end
      let ifwd = (vret - vfwd)/zs
      let ti = (nsrc - ifwd)/ifwd
      let tv = {$vplot}.tv
      let tloop = (tv*ti - 1)/(tv + ti + 2)
      let mag_db = db(tloop)
      let phase_deg = cph(tloop)*180/pi

      * every unity crossing, least margin
      let found = 0
      let ii = 1
      while ii < length(mag_db)
        let d0 = mag_db[ii-1]
        let d1 = mag_db[ii]
        if d0*d1 le 0
          if d0 ne d1
            let frac = d0/(d0 - d1)
            let ph = phase_deg[ii-1] + frac*(phase_deg[ii] - phase_deg[ii-1])
            let fc = frequency[ii-1] + frac*(frequency[ii] - frequency[ii-1])
            let pm = 180 + ph
            echo "loop $lname range $rng pol $polarity crossing at $&fc Hz, margin $&pm deg"
            if pm < pm_least
              let pm_least = pm
            end
            let found = 1
          end
        end
        let ii = ii + 1
      end
      if found eq 0
        echo "loop $lname range $rng pol $polarity has no unity crossing"
        let missing = 1
      end
      alter ii_a acmag = 0
      alter ii_b acmag = 0
      alter ii_r acmag = 0
      alter iv_a acmag = 0
      alter iv_b acmag = 0
      alter iv_r acmag = 0
      alter ii_a acphase = 0
      alter ii_b acphase = 0
      alter ii_r acphase = 0
      alter iv_a acphase = 0
      alter iv_b acphase = 0
      alter iv_r acphase = 0
    end
  end
end

if missing eq 0
  echo "pm_deg = $&pm_least"
end
.endc
.end
