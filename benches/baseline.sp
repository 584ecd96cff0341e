baseline -- differential output baseline against its nominal
* ==============================================================================
* baseline.sp -- idle differential output, from a transient
* ==============================================================================
* The nominal baseline is -0.42 vdd for negative charge (pol = 0) and
* +0.42 vdd for positive charge (pol = 1), -0.504 V and +0.504 V at 1.2 V.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

vnominal  nominal  0  {0.42*vdd*(2*pol - 1)}
rnominal  nominal  0  1meg

.save v(outp) v(outn) v(nominal)

.control
tran 1n 1u
let offset = v(outp) - v(outn) - v(nominal)
meas tran offset_v avg offset from=0.5u to=1u
let offset_mv = offset_v*1e3
print offset_mv
.endc
.end
