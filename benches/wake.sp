* ==============================================================================
* wake.sp  enkwad wake-up from power-down with its sequencer
* ==============================================================================
* From power-down until 40 ns after ready in the later enable phase. ready
* rises 150 ns after the first clock edge that sees enable. benches/sweep.py
* wake sets the code and the enable time, and reads ready and the outputs.
* Its figures are times and ratios within one run, which a 10 ps step holds
* to 0.001 % and 0.001 ns against 5 ps (README, Section 3).

.include $ROOT/netlist/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start_noise.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice
.include $ROOT/netlist/enkwad_core.spice

.model wake_seq_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/seq/wake_seq.vvp"]

.param code     = 0
.param t_enable = 24n

vdd  vdd 0 {vdd}
xdut vdd 0 enable ready lo_ip lo_in lo_qp lo_qn seq_macro code={code} t_enable={t_enable}

* KLU solves the same matrices as the default solver in about three quarters
* of the time, with the same waveforms (README, Section 3). .noise
* needs the default solver, so only transient decks set it.
.options klu

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
save lo_ip lo_in lo_qp lo_qn ready enable
tran 5p 240n 0 10p
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let ready = v(ready)
let enable = v(enable)
wrdata wake.txt vi vq ready enable
.endc

.end
