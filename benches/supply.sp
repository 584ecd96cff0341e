supply -- supply to differential output, both ranges
* ==============================================================================
* supply.sp -- supply rejection at 1 kHz and 1 MHz
* ==============================================================================
* The supply carries ac 1 and the injection none, so |v(outp) - v(outn)| is the
* gain from vdd to the differential output in V/V. Range A runs as mode A and
* range B as mode B of the specification. The two-step transients only give
* the operating-point check its first point.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice
.param supply_ac=1 inject_ac=0

.save v(outp) v(outn) v(in) v(xchannel.csa_out)

.control
* range A, 18.5 pF, negative charge
source benches/fixtures/op_hold.ngs
tran 1n 2n
source benches/fixtures/op_check.ngs
ac dec 1 1k 1meg
let gain = mag(v(outp) - v(outn))
let supply_a_1k = gain[0]
let supply_a_1m = gain[3]
print supply_a_1k supply_a_1m
set first_1k = $&supply_a_1k
set first_1m = $&supply_a_1m

* range B, 40 pF, positive charge
alterparam cdet = 40p
alterparam range = 1
alterparam pol = 1
reset
source benches/fixtures/op_hold.ngs
tran 1n 2n
source benches/fixtures/op_check.ngs
ac dec 1 1k 1meg
let gain = mag(v(outp) - v(outn))
let supply_b_1k = gain[0]
let supply_b_1m = gain[3]
print supply_b_1k supply_b_1m

* worst of the four
let supply_a_1k = $first_1k
let supply_a_1m = $first_1m
let supply_gain_max = supply_a_1k
if supply_a_1m > supply_gain_max
  let supply_gain_max = supply_a_1m
end
if supply_b_1k > supply_gain_max
  let supply_gain_max = supply_b_1k
end
if supply_b_1m > supply_gain_max
  let supply_gain_max = supply_b_1m
end
print supply_gain_max

source benches/fixtures/op_report.ngs
.endc
.end
