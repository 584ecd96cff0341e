baseline -- differential output baseline against its nominal
* ==============================================================================
* baseline.sp -- idle differential output, from a transient
* ==============================================================================
* The nominal baseline is -0.42 vdd for negative charge (pol = 0) and
* +0.42 vdd for positive charge (pol = 1), -0.504 V and +0.504 V at 1.2 V.
* Both ranges are run, because the copy network of the pole-zero draws a
* different current from its reference follower in each, and the offset of
* larger size is printed.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

vnominal  nominal  0  {0.42*vdd*(2*pol - 1)}
rnominal  nominal  0  1meg

.save v(outp) v(outn) v(nominal) v(in) v(xchannel.csa_out)

.control
source benches/fixtures/op_hold.ngs
tran 1n 1u
source benches/fixtures/op_check.ngs
let offset = v(outp) - v(outn) - v(nominal)
meas tran offset_a avg offset from=0.5u to=1u
set offset_first = $&offset_a

alterparam range = 1
reset
source benches/fixtures/op_hold.ngs
tran 1n 1u
source benches/fixtures/op_check.ngs
let offset = v(outp) - v(outn) - v(nominal)
meas tran offset_b avg offset from=0.5u to=1u

let offset_a = $offset_first
if abs(offset_a) > abs(offset_b)
  let offset_mv = offset_a*1e3
else
  let offset_mv = offset_b*1e3
end
print offset_mv

source benches/fixtures/op_report.ngs
.endc
.end
