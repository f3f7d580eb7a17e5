leaf port currents at code 15

* ==============================================================================
* leaf_currents.sp  port currents of the drawn leaves, static start
* ==============================================================================
* One 58 ns start at code 15 as in static_short.sp. leaf_currents.py swaps the
* core for a copy with a 0 V probe on every port of each drawn leaf, and
* fills in the save line with the probes.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start_noise.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice
.include $ROOT/netlist/enkwad_core.spice

.param code = 15

vdd  vdd 0 {vdd}
xdut vdd 0 lo_ip lo_in lo_qp lo_qn static_macro code={code}

.control
set filetype=binary
save probes
tran 5p 58n 0 5p
write currents.raw
.endc

.end
