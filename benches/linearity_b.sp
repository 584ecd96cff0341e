linearity_b -- nonlinearity and sensitivity, range B
* ==============================================================================
* linearity_b.sp -- ten charge points to full scale, range B
* ==============================================================================
.param cdet=40p range=1 pol=1 full_scale=500f point=10 charge={full_scale*point/10} tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn)

.control
foreach step 1 2 3 4 5 6 7 8 9 10
  alterparam point = $step
  reset
  tran 0.5n 1.6u
  wrdata point_{$step}.txt v(outp)-v(outn)
end
.endc
.end
