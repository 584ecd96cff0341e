pileup -- two full-scale hits 2 us apart, range B
* ==============================================================================
* pileup.sp -- second-peak error after a full-scale hit, range B
* ==============================================================================
* The second +500 fC hit arrives 2 us after the first, while the CSA output
* still carries a quarter of the first step.
.param cdet=40p range=1 pol=1 charge=500f tinj=200n spacing=2u

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice

vsupply   vdd        0   {vdd}
vrange    range_pin  0   {range*vdd}
vpol      pol_pin    0   {pol*vdd}
rrange    range_pin  range  1k
rpol      pol_pin    pol    1k

vinject   inject  0  pwl(0 0 {tinj} 0 {tinj+1n} {charge/1p} {tinj+spacing} {charge/1p} {tinj+spacing+1n} {2*charge/1p})
xdetector in  inject  0  detector  cdet={cdet}

xchannel  in  outp  outn  range  pol  vdd  0  channel
xloadp    outp  vdd  0  sar_load
xloadn    outn  vdd  0  sar_load

.save v(outp) v(outn)

.control
tran 0.5n 4.2u
wrdata pileup.txt v(outp)-v(outn)
.endc
.end
