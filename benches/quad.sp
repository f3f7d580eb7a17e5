* ==============================================================================
* quad.sp  enkwad quadrature error of one mismatch sample
* ==============================================================================
* One start from noise with static enables, 80 ns. Sign-off sets the code and
* the mismatch sample. The meter reads the last 25 ns (benches/figures.py quad).

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice
.include $ROOT/netlist/enkwad_core.spice

.param code = 0

vdd  vdd 0 {vdd}
xdut vdd 0 lo_ip lo_in lo_qp lo_qn static_macro code={code}

.control
set wr_vecnames
set wr_singlescale
set numdgt = 15
save lo_ip lo_in lo_qp lo_qn
tran 5p 80n 0 5p
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
wrdata quad.txt vi vq
.endc

.end
