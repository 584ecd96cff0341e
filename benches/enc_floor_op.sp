enc_floor_op -- channel at idle, currents and drops of the CSA core
* ==============================================================================
* enc_floor_op.sp -- CSA core operating point for the ENC floor
* ==============================================================================
* tools/enc_floor.py writes the corner header and the cell includes ahead of
* this file, with the extraction of csa_core in place of its schematic.
.param cdet=18.5p range=0 pol=0 charge=0 tinj=200n

.control
op

* Core currents and nodes
let tail = abs(@n.xchannel.xcsa.xcore.xmtail.nsg13_lv_pmos[ids])
let sink = abs(@n.xchannel.xcsa.xcore.xmsx.nsg13_lv_nmos[ids])
let load = abs(@n.xchannel.xcsa.xcore.xmlx.nsg13_lv_pmos[ids])
let fold = v(xchannel.xcsa.xcore.foldx)
let input = v(in)
let sink_drop = v(xchannel.xcsa.xcore.sx)
let sink_margin = @n.xchannel.xcsa.xcore.xmsx.nsg13_lv_nmos[vds] - @n.xchannel.xcsa.xcore.xmsx.nsg13_lv_nmos[vdss]
let load_margin = @n.xchannel.xcsa.xcore.xmlx.nsg13_lv_pmos[vds] - @n.xchannel.xcsa.xcore.xmlx.nsg13_lv_pmos[vdss]
let input_error = abs(v(in) - v(xchannel.vref))
echo "tail_current_a = $&tail"
echo "sink_current_a = $&sink"
echo "load_current_a = $&load"
echo "fold_v = $&fold"
echo "input_v = $&input"
echo "sink_drop_v = $&sink_drop"
echo "sink_margin_v = $&sink_margin"
echo "load_margin_v = $&load_margin"
echo "input_error_v = $&input_error"
.endc
.end
