enc_floor -- input pair alone, noise, input capacitance and gate current
* ==============================================================================
* enc_floor.sp -- bare PMOS input pair for the ENC floor
* ==============================================================================
* The tail, the drain sources and the sense are ideal on purpose: this deck
* measures the pair alone and is no part of the IP. tools/enc_floor.py writes
* the corner header (models, temperature, vdd, geometry) ahead of this file.

* ------------------------------------------------------------------------------
* Pair with an ideal tail and fixed drains
* ------------------------------------------------------------------------------
vsupply  vdd     0      {vdd}
itail    vdd     tail   {itail}
vgate    gate    gbias  dc 0 ac 1
vgbias   gbias   0      0.30
vgref    gref    0      0.30
xmin     dmin    gate   tail  tail  sg13_lv_pmos  w={wpair} l={lpair} ng={ngpair}
xmref    dref    gref   tail  tail  sg13_lv_pmos  w={wpair} l={lpair} ng={ngpair}
vdmin    dmin    0      0.35
vdref    dref    0      0.35

* Noiseless sense of the drain-current difference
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
let pair_current = abs(i(vdmin))
echo "gate_current_a = $&gate_current"
echo "rf_unit_ohm = $&unit_ohm"
echo "drain_current_a = $&pair_current"

noise v(sense) vgate dec 20 100 1g 1
setplot noise1
wrdata input_noise.txt inoise_spectrum

ac dec 10 1meg 10meg
wrdata input_ac.txt i(vgate)
.endc
.end
