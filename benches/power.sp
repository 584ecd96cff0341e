power -- idle supply power
* ==============================================================================
* power.sp -- idle power from a transient, range A
* ==============================================================================
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.save v(vdd) i(vsupply)

.control
tran 1n 2u
let supply_power = -v(vdd)*i(vsupply)
meas tran idle_power avg supply_power from=1u to=2u
let power_mw = idle_power*1e3
print power_mw
.endc
.end
