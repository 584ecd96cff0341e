window -- SAR window and reference copy in every range and polarity
* ==============================================================================
* window.sp -- full-scale pulses of all four modes
* ==============================================================================
.param cdet=18.5p range=0 pol=0 charge=-100f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn) v(xchannel.vref) v(xchannel.xshaper.refb) v(in) v(xchannel.csa_out)

.control
let copy_worst = 0

* range A, negative charge
source benches/fixtures/op_hold.ngs
tran 0.25n 3.2u
source benches/fixtures/op_check.ngs
wrdata window_a_neg.txt v(outp)-v(outn)
meas tran copy_a_neg avg v(xchannel.xshaper.refb) from=100n to=190n
meas tran vref_a_neg avg v(xchannel.vref) from=100n to=190n
let copy_a_neg_mv = (copy_a_neg - vref_a_neg)*1e3
print copy_a_neg_mv
if abs(copy_a_neg_mv) > abs(copy_worst)
  let copy_worst = copy_a_neg_mv
end

* range A, positive charge
alterparam pol = 1
alterparam charge = 100f
reset
source benches/fixtures/op_hold.ngs
tran 0.25n 3.2u
source benches/fixtures/op_check.ngs
wrdata window_a_pos.txt v(outp)-v(outn)
meas tran copy_a_pos avg v(xchannel.xshaper.refb) from=100n to=190n
meas tran vref_a_pos avg v(xchannel.vref) from=100n to=190n
let copy_a_pos_mv = (copy_a_pos - vref_a_pos)*1e3
print copy_a_pos_mv
if abs(copy_a_pos_mv) > abs(copy_worst)
  let copy_worst = copy_a_pos_mv
end

* range B, positive charge
alterparam cdet = 40p
alterparam range = 1
alterparam charge = 500f
reset
source benches/fixtures/op_hold.ngs
tran 0.5n 5.2u
source benches/fixtures/op_check.ngs
wrdata window_b_pos.txt v(outp)-v(outn)
meas tran copy_b_pos avg v(xchannel.xshaper.refb) from=100n to=190n
meas tran vref_b_pos avg v(xchannel.vref) from=100n to=190n
let copy_b_pos_mv = (copy_b_pos - vref_b_pos)*1e3
print copy_b_pos_mv
if abs(copy_b_pos_mv) > abs(copy_worst)
  let copy_worst = copy_b_pos_mv
end

* range B, negative charge
alterparam pol = 0
alterparam charge = -500f
reset
source benches/fixtures/op_hold.ngs
tran 0.5n 5.2u
source benches/fixtures/op_check.ngs
wrdata window_b_neg.txt v(outp)-v(outn)
meas tran copy_b_neg avg v(xchannel.xshaper.refb) from=100n to=190n
meas tran vref_b_neg avg v(xchannel.vref) from=100n to=190n
let copy_b_neg_mv = (copy_b_neg - vref_b_neg)*1e3
print copy_b_neg_mv
if abs(copy_b_neg_mv) > abs(copy_worst)
  let copy_worst = copy_b_neg_mv
end

let copy_offset_mv = copy_worst
print copy_offset_mv

source benches/fixtures/op_report.ngs
.endc
.end
