function -- main function in both specification modes
* ==============================================================================
* function.sp -- pulses of mode A and mode B
* ==============================================================================
* Mode A is range A with -100 fC on 18.5 pF, mode B range B with +500 fC on
* 40 pF. Both pulses are judged by tools/channel_figures.py.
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
wrdata mode_a.txt v(outp)-v(outn)

alterparam cdet = 40p
alterparam range = 1
alterparam pol = 1
alterparam charge = 500f
reset
source benches/fixtures/op_hold.ngs
tran 0.5n 5.2u
source benches/fixtures/op_check.ngs
wrdata mode_b.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
