linearity_a -- nonlinearity and sensitivity, range A
* ==============================================================================
* linearity_a.sp -- ten charge points to full scale, range A
* ==============================================================================
.param cdet=18.5p range=0 pol=0 full_scale=-100f point=10 charge={full_scale*point/10} tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(outp) v(outn)

.control
foreach step 1 2 3 4 5 6 7 8 9 10
  alterparam point = $step
  reset
  tran 0.25n 1.2u
  wrdata point_{$step}.txt v(outp)-v(outn)
end
.endc
.end
