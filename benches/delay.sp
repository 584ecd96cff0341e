delay -- CSA rise time and delay of each later block, both modes
* ==============================================================================
* delay.sp -- delay budget of the chain against the RC product
* ==============================================================================
.param cdet=18.5p range=0 pol=0 charge=-100f tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

* ------------------------------------------------------------------------------
* RC product of the kit
* ------------------------------------------------------------------------------
* One rppd and one cap_cmim unit, so the corner's RC product can be set
* against the delays.
xrunit   runit  0     0     rppd w=1u l=38.82u b=0
xcunit   cunit  0           cap_cmim w=36.6u l=36.6u
vrunit   runit  0     dc 0 ac 1
vcunit   cunit  0     dc 0 ac 1

.save v(outp) v(outn) v(xchannel.csa_out) v(xchannel.sh_p) v(xchannel.sh_n)
.save v(xchannel.bq_p) v(xchannel.bq_n) i(vrunit) i(vcunit) v(in)

.control
ac lin 1 1meg 1meg
let r_unit = abs(1/real(i(vrunit)))
let c_unit = abs(imag(i(vcunit)))/(2*pi*1e6)
let rc_unit_ns = r_unit*c_unit*1e9
print rc_unit_ns

source benches/fixtures/op_hold.ngs
tran 0.25n 3.2u
source benches/fixtures/op_check.ngs
wrdata delay_a_csa.txt v(xchannel.csa_out)
wrdata delay_a_shaper1.txt v(xchannel.sh_p)-v(xchannel.sh_n)
wrdata delay_a_biquad.txt v(xchannel.bq_p)-v(xchannel.bq_n)
wrdata delay_a_driver.txt v(outp)-v(outn)

alterparam cdet = 40p
alterparam range = 1
alterparam pol = 1
alterparam charge = 500f
reset
source benches/fixtures/op_hold.ngs
tran 0.5n 5.2u
source benches/fixtures/op_check.ngs
wrdata delay_b_csa.txt v(xchannel.csa_out)
wrdata delay_b_shaper1.txt v(xchannel.sh_p)-v(xchannel.sh_n)
wrdata delay_b_biquad.txt v(xchannel.bq_p)-v(xchannel.bq_n)
wrdata delay_b_driver.txt v(outp)-v(outn)

source benches/fixtures/op_report.ngs
.endc
.end
