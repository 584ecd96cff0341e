linearity_a -- nonlinearity and sensitivity, range A
* ==============================================================================
* linearity_a.sp -- ten charge points to full scale, range A
* ==============================================================================
.param cdet=18.5p range=0 pol=0 full_scale=-100f point=10 charge={full_scale*point/10} tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn) v(in) v(xchannel.csa_out)

.control
foreach step 1 2 3 4 5 6 7 8 9 10
  alterparam point = $step
  reset
  source benches/fixtures/op_hold.ngs
  tran 0.25n 1.2u
  source benches/fixtures/op_check.ngs
  wrdata point_{$step}.txt v(outp)-v(outn)
end

source benches/fixtures/op_report.ngs
.endc
.end
