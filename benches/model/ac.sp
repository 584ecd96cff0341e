model_ac -- block transfers and CSA noise for the model
* ==============================================================================
* ac.sp -- block transfers and CSA noise for the model
* ==============================================================================
* The tool puts the corner's header, the cell netlist and the mode's
* parameters (cdet range pol) above these lines, and {root} is the project.

.param tinj=200n
.include {root}/ip/channel.spice
.include {root}/benches/fixtures/detector.spice
.include {root}/benches/fixtures/sar_load.spice
.include {root}/benches/fixtures/channel_bench.spice

.control
ac dec 40 1k 1g
wrdata csa.txt    v(xchannel.csa_out)
wrdata shaper.txt v(xchannel.sh_p)-v(xchannel.sh_n)
wrdata biquad.txt v(xchannel.bq_p)-v(xchannel.bq_n)
wrdata driver.txt v(outp)-v(outn)

noise v(xchannel.csa_out) vinject dec 20 1k 100meg 1
setplot noise1
wrdata csa_noise.txt onoise_spectrum
.endc
.end
