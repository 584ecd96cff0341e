enc_a -- equivalent noise charge, range A
* ==============================================================================
* enc_a.sp -- output noise, transfer and pulse for ENC, range A
* ==============================================================================
* The noise, the transfer and a small pulse are written for tools/enc.py, which
* gives ENC as a .noise estimate. The spectra of every device go to
* tools/channel_figures.py for the share of each block.
.param cdet=18.5p range=0 pol=0 charge=-10f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice


.control
noise v(outp,outn) vinject dec 20 100 1g 1
setplot noise1
wrdata noise.txt onoise_spectrum
set filetype=ascii
write noise_devices.raw

ac dec 20 100 1g
wrdata ac.txt v(outp)-v(outn)

source benches/fixtures/op_hold.ngs
tran 0.25n 2.2u
source benches/fixtures/op_check.ngs
wrdata pulse.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
