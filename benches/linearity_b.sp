linearity_b -- nonlinearity and sensitivity, range B
* ==============================================================================
* linearity_b.sp -- ten charge points to full scale, range B
* ==============================================================================
.param cdet=40p range=1 pol=1 full_scale=500f point=10 charge={full_scale*point/10} tinj=200n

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
  tran 0.5n 1.6u
  source benches/fixtures/op_check.ngs
  wrdata point_{$step}.txt v(outp)-v(outn)
end

source benches/fixtures/op_report.ngs
.endc
.end
