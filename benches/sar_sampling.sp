sar_sampling -- driver kickback and settling under a 10 MS/s SAR clock
* ==============================================================================
* sar_sampling.sp -- clocked SAR load near the pulse peak
* ==============================================================================
* Each mode is run twice: with the switches clocked at 10 MS/s (30 ns track,
* 70 ns conversion) and with them held on, as in every other testbench. The
* clock is placed so that one sampling edge (switch opening) falls on the
* held-on pulse peak. tools/sar_sampling.py compares the two.
.param cdet=18.5p range=0 pol=0 charge=-100f tinj=200n
.param period=100n track_time=30n edge=0.2n tpeak=358n clocked=1

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_sampler.spice
.include benches/fixtures/channel_drive.spice

* ------------------------------------------------------------------------------
* SAR clock
* ------------------------------------------------------------------------------
* track is high while the switches conduct. With clocked = 0 it stays high.
vtrack    track_src    0  pulse({vdd} {vdd*(1-clocked)} {tpeak-3*period} {edge} {edge} {period-track_time-edge} {period})
vtrack_b  track_b_src  0  pulse(0 {vdd*clocked} {tpeak-3*period} {edge} {edge} {period-track_time-edge} {period})
rtrack    track_src    track    100
rtrack_b  track_b_src  track_b  100
vcm_sar   vcm_sar      0        {vdd/2}

xloadp    outp  track  track_b  vcm_sar  vdd  0  sar_sampler
xloadn    outn  track  track_b  vcm_sar  vdd  0  sar_sampler

.save v(outp) v(outn) v(xloadp.top) v(xloadn.top) v(track) v(in) v(xchannel.csa_out)

.control
* mode A, clocked and held on
source benches/fixtures/op_hold.ngs
tran 0.05n 900n 0 0.1n
source benches/fixtures/op_check.ngs
wrdata sar_a_clocked.txt v(outp)-v(outn) v(xloadp.top)-v(xloadn.top) v(track)
alterparam clocked = 0
reset
source benches/fixtures/op_hold.ngs
tran 0.05n 900n 0 0.1n
source benches/fixtures/op_check.ngs
wrdata sar_a_held.txt v(outp)-v(outn) v(xloadp.top)-v(xloadn.top) v(track)

* mode B, clocked and held on
alterparam cdet = 40p
alterparam range = 1
alterparam pol = 1
alterparam charge = 500f
alterparam tpeak = 498n
alterparam clocked = 1
reset
source benches/fixtures/op_hold.ngs
tran 0.05n 1100n 0 0.1n
source benches/fixtures/op_check.ngs
wrdata sar_b_clocked.txt v(outp)-v(outn) v(xloadp.top)-v(xloadn.top) v(track)
alterparam clocked = 0
reset
source benches/fixtures/op_hold.ngs
tran 0.05n 1100n 0 0.1n
source benches/fixtures/op_check.ngs
wrdata sar_b_held.txt v(outp)-v(outn) v(xloadp.top)-v(xloadn.top) v(track)

source benches/fixtures/op_report.ngs
.endc
.end
