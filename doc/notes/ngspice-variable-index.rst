Device names built from a variable in ngspice
=============================================

Seen while writing the saturation-margin bench. A loop over the device names
that read `@n.xchannel.xcsa.xcore.$device[vds]` printed a vds and a vdsat of 1
for every device and a margin of 0, with only a warning about extra wildcard
values.

Cause: ngspice reads `$device[vds]` as an index into the variable `device`,
not as the device parameter.

Fix: the bracket is kept in a variable of its own (`$device$vds_field`). Each
value is also preset to a sentinel, so a device that is not found leaves the
sentinel and the figure is withheld.
