model_pulse -- full-scale pulse on transistors for the model
* ==============================================================================
* pulse.sp -- full-scale pulse on transistors for the model
* ==============================================================================

.param tinj=200n
.include {root}/ip/channel.spice
.include {root}/benches/fixtures/detector.spice
.include {root}/benches/fixtures/sar_load.spice
.include {root}/benches/fixtures/channel_bench.spice

.save v(outp) v(outn)

.control
tran 0.25n 1.6u
wrdata pulse.txt v(outp)-v(outn)
.endc
.end
