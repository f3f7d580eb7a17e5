* ==============================================================================
* band.sp  enkwad tuning band ends and buffer amplitude
* ==============================================================================
* Codes 0 and 15, each started from noise with static enables, 80 ns a run.
* The meter reads the last 25 ns of each run (benches/figures.py band).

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
foreach run_code 0 15
  alterparam code = $run_code
  reset
  tran 5p 80n 0 5p
  let vi = v(lo_ip) - v(lo_in)
  let vq = v(lo_qp) - v(lo_qn)
  wrdata band_code{$run_code}.txt vi vq
  destroy all
end
.endc

.end
