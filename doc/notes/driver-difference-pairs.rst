Differential difference pairs do not fit 1.14 V
===============================================

Seen while sizing the first driver against the input range at slow_cold. The
driver inputs swing from 0.32 V to 0.82 V per side. An NMOS pair would need its
sources near 0 V at ss, -20 C (Vgs 0.37 V), and a PMOS pair would need them
above vdd.

Fix: the driver is a fully differential two-stage Miller amplifier with rppd
input and feedback resistors, gain +2 with crossed inputs, so its summing nodes
sit at vcm whatever the input swing. The baseline is injected by a resistor
string into the summing nodes.
