* ==============================================================================
* macro.sp  enkwad whole macro at code 8 woken by its sequencer
* ==============================================================================
* From power-down until 41 ns after ready, which rises at 175 ns. The meter
* reads the last 25 ns (benches/figures.py macro), and the supply current is
* averaged over the same window. The lag and the current hold at a 10 ps
* step, against the 5 ps that absolute frequencies need (README, Section 3).

.include $ROOT/netlist/wake_seq_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start_noise.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice
.include $ROOT/netlist/enkwad_core.spice

.model wake_seq_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/seq/wake_seq.vvp"]

vdd  vdd 0 {vdd}
xdut vdd 0 enable ready lo_ip lo_in lo_qp lo_qn seq_macro code=8

* KLU solves the same matrices as the default solver in about three quarters
* of the time, with the same waveforms (README, Section 3). .noise
* needs the default solver, so only transient decks set it.
.options klu

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
save lo_ip lo_in lo_qp lo_qn vdd#branch
tran 5p 216n 0 10p
meas tran idd avg vdd#branch from=191n to=216n
let idd_ma = -idd * 1e3
print idd_ma
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
wrdata macro.txt vi vq
.endc

.end
