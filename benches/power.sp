power -- idle supply power
* ==============================================================================
* power.sp -- idle power from a transient, every mode
* ==============================================================================
* range and pol below are defaults. The power row sets both for each of the
* four modes.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(vdd) i(vsupply) v(in) v(xchannel.csa_out) v(outp) v(outn)

.control
source benches/fixtures/op_hold.ngs
tran 1n 2u
source benches/fixtures/op_check.ngs
let supply_power = -v(vdd)*i(vsupply)
meas tran idle_power avg supply_power from=1u to=2u
let power_mw = idle_power*1e3
print power_mw
source benches/fixtures/op_report.ngs
.endc
.end
