pulse_b -- full-scale pulse shape, range B
* ==============================================================================
* pulse_b.sp -- peaking time and undershoot, range B
* ==============================================================================
.param cdet=40p range=1 pol=1 charge=500f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn) v(in) v(xchannel.csa_out)

.control
source benches/fixtures/op_hold.ngs
tran 0.5n 5.2u
source benches/fixtures/op_check.ngs
wrdata pulse.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
