csa_margin -- least saturation margin of the CSA core at idle
* ==============================================================================
* csa_margin.sp -- saturation margin of every csa_core device
* ==============================================================================
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.include ip/channel.spice
.include benches/fixtures/detector.spice
.include benches/fixtures/sar_load.spice
.include benches/fixtures/channel_bench.spice

.control
op

* A failed operating point falls back to a transient one, which leaves the
* reference filter unsettled, so the loop must sit on vref first.
let input_error = abs(v(in) - v(xchannel.vref))
let op_bad = 0
if input_error > 0.02
  echo "operating point off, input $&input_error V from vref"
  let op_bad = 1
end

* Margin of each device
* The bracket is kept in a variable, because $device[vds] would be read as an
* index into the variable. A device that is not found leaves its sentinel, so
* the figure is withheld.
set vds_field = "[vds]"
set vdss_field = "[vdss]"
let least = 1e9
let missing = 0
foreach device xmtail.nsg13_lv_pmos xmin.nsg13_lv_pmos xmref.nsg13_lv_pmos xmsx.nsg13_lv_nmos xmsm.nsg13_lv_nmos xmcx.nsg13_lv_nmos xmcm.nsg13_lv_nmos xmatx.nsg13_lv_pmos xmax1.nsg13_lv_pmos xmax2.nsg13_lv_pmos xmax3.nsg13_lv_nmos xmax4.nsg13_lv_nmos xmlm.nsg13_lv_pmos xmlx.nsg13_lv_pmos xmkx.nsg13_lv_pmos xmfol.nsg13_lv_nmos xmfs.nsg13_lv_nmos
  let vds = -1e9
  let vdss = 1e9
  let vds = @n.xchannel.xcsa.xcore.$device$vds_field
  let vdss = @n.xchannel.xcsa.xcore.$device$vdss_field
  if (vds < -1e8) | (vdss > 1e8)
    echo "$device: no operating point"
    let missing = missing + 1
  else
    let margin = (vds - vdss)*1e3
    echo "$device: vds $&vds V, vdsat $&vdss V, margin $&margin mV"
    if margin < least
      let least = margin
    end
  end
end

if (missing = 0) & (op_bad = 0)
  let least_margin_mv = least
  print least_margin_mv
end
.endc
.end
