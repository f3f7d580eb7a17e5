* ==============================================================================
* steps.sp  enkwad frequency at every tuning code
* ==============================================================================
* Codes 0 to 15, each started from noise with static enables, 80 ns a run.
* The meter reads the last 25 ns of each run (benches/figures.py steps).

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
foreach run_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $run_code
  reset
  tran 5p 80n 0 5p
  let vi = v(lo_ip) - v(lo_in)
  let vq = v(lo_qp) - v(lo_qn)
  wrdata steps_code{$run_code}.txt vi vq
  destroy all
end
.endc

.end
