model_swing -- CSA output swing for the model
* ==============================================================================
* swing.sp -- CSA output swing for the model
* ==============================================================================
* A slow current into the input drives the CSA through its feedback resistor
* onto both ends of its swing.

.param tinj=200n
.include {root}/ip/channel.spice
.include {root}/benches/fixtures/detector.spice
.include {root}/benches/fixtures/sar_load.spice
.include {root}/benches/fixtures/channel_bench.spice

iswing  0  in  dc 0

.control
dc iswing -4u 4u 20n
wrdata swing.txt v(xchannel.csa_out)-v(xchannel.vref)
.endc
.end
