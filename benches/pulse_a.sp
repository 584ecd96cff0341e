pulse_a -- full-scale pulse shape, range A
* ==============================================================================
* pulse_a.sp -- peaking time and undershoot, range A
* ==============================================================================
.param cdet=18.5p range=0 pol=0 charge=-100f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn) v(in) v(xchannel.csa_out)

.control
source benches/fixtures/op_hold.ngs
tran 0.25n 3.2u
source benches/fixtures/op_check.ngs
wrdata pulse.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
