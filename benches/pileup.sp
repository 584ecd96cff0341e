pileup -- two full-scale hits 2 us apart, range B
* ==============================================================================
* pileup.sp -- second-peak error after a full-scale hit, range B
* ==============================================================================
* The second +500 fC hit arrives 2 us after the first, while the CSA output
* still carries a quarter of the first step.
.param cdet=40p range=1 pol=1 charge=500f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice
.param second=500f spacing=2u

.save v(outp) v(outn) v(in) v(xchannel.csa_out)

.control
source benches/fixtures/op_hold.ngs
tran 0.5n 4.2u
source benches/fixtures/op_check.ngs
wrdata pileup.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
