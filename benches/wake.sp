* ==============================================================================
* wake.sp  enkwad wake-up from power-down with its sequencer
* ==============================================================================
* 400 ns from power-down, enable 1 ns before a rising clock edge. Sign-off
* sets the code. The meter reads ready and the outputs (figures.py wake).

.include $ROOT/netlist/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice
.include $ROOT/netlist/enkwad_core.spice

.model wake_seq_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/seq/wake_seq.vvp"]

.param code = 0

vdd  vdd 0 {vdd}
xdut vdd 0 enable ready lo_ip lo_in lo_qp lo_qn seq_macro code={code}

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
save lo_ip lo_in lo_qp lo_qn ready enable
tran 5p 400n 0 5p
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let ready = v(ready)
let enable = v(enable)
wrdata wake.txt vi vq ready enable
.endc

.end
