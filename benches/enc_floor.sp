enc_floor -- input pair with its sinks and loads, noise, input capacitance and gate current
* ==============================================================================
* enc_floor.sp -- PMOS input pair, folding sinks and loads
* ==============================================================================
* The tail, the fold-node sources and the sense are ideal on purpose: this deck
* measures the pair, the sinks and the loads alone and is no part of the IP.
* The gates sit at the channel's input voltage and the fold nodes at its fold
* voltage.
* tools/enc_floor.py writes the corner header (models, temperature, vdd,
* currents, resistances, geometry) ahead of this file.

* ------------------------------------------------------------------------------
* Pair with an ideal tail
* ------------------------------------------------------------------------------
vsupply  vdd     0      {vdd}
itail    vdd     tail   {itail}
vgate    gate    gbias  dc 0 ac 1
vgbias   gbias   0      {vinput}
vgref    gref    0      {vinput}
xmin     dmin    gate   tail  tail  sg13_lv_pmos  w={wpair} l={lpair} ng={ngpair}
xmref    dref    gref   tail  tail  sg13_lv_pmos  w={wpair} l={lpair} ng={ngpair}

* ------------------------------------------------------------------------------
* Folding sinks and loads on each fold node
* ------------------------------------------------------------------------------
* The cascodes pass the load current noise to the fold node unchanged, so the
* loads sit on the fold node directly.
xmsx     dmin    sgate  sx    0     sg13_lv_nmos  w={wsink} l={lsink} ng={ngsink}
rsx      sx      0      {rsink}
xmsm     dref    sgate  sm    0     sg13_lv_nmos  w={wsink} l={lsink} ng={ngsink}
rsm      sm      0      {rsink}
xmlx     dmin    lgate  lx    vdd   sg13_lv_pmos  w={wload} l={lload} ng={ngload}
rlx      vdd     lx     {rload}
xmlm     dref    lgate  lm    vdd   sg13_lv_pmos  w={wload} l={lload} ng={ngload}
rlm      vdd     lm     {rload}
vdmin    dmin    0      {vfold}
vdref    dref    0      {vfold}

* Gate bias from replicas, filtered far below the band
xmsr     sdiode  sdiode srs   0     sg13_lv_nmos  w={wsink} l={lsink} ng={ngsink}
rsr      srs     0      {rsink}
isr      vdd     sdiode {isink}
esgate   sgraw   0      sdiode 0    1
rsgate   sgraw   sgate  1
csgate   sgate   0      1
xmlr     ldiode  ldiode lrs   vdd   sg13_lv_pmos  w={wload} l={lload} ng={ngload}
rlr      vdd     lrs    {rload}
ilr      ldiode  0      {iload}
elgate   lgraw   0      ldiode 0    1
rlgate   lgraw   lgate  1
clgate   lgate   0      1

* Noiseless sense of the fold-node current difference
bsense   sense   0      v = i(vdmin) - i(vdref)
rsense   sense   0      1g

* ------------------------------------------------------------------------------
* Rf unit, for its value at this corner
* ------------------------------------------------------------------------------
vrunit   runit   0      1
xrunit   runit   0      0     rhigh  w=0.5u l=231.5u b=0

.control
op
let gate_current = abs(i(vgate))
let unit_ohm = 1/abs(i(vrunit))
let pair_current = abs(@n.xmin.nsg13_lv_pmos[ids])
let sink_current = abs(@n.xmsx.nsg13_lv_nmos[ids])
let load_current = abs(@n.xmlx.nsg13_lv_pmos[ids])
echo "gate_current_a = $&gate_current"
echo "rf_unit_ohm = $&unit_ohm"
echo "drain_current_a = $&pair_current"
echo "sink_current_a = $&sink_current"
echo "load_current_a = $&load_current"

noise v(sense) vgate dec 20 100 1g 1
setplot noise1
wrdata input_noise.txt inoise_spectrum
set filetype=ascii
write floor_devices.raw

ac dec 10 1meg 10meg
wrdata input_ac.txt i(vgate)
.endc
.end
