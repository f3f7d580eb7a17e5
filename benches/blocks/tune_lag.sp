tuning pair gate lag block bench

* ==============================================================================
* tune_lag.sp  tuning-pair gate lag while running and in acquisition
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/tune_pair.spice

.param vdd     = 1.8
.param freq    = 2.5g
.param itune   = 3.73m
.param running = 0.5
.param acquire = 0.8
.temp 27

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0
vlow    acq_low  0 0
vhigh   acq_high 0 {vdd}

* ------------------------------------------------------------------------------
* Pairs driven as by the other tank
* ------------------------------------------------------------------------------

* Each pair's gates are driven from ideal tank nodes at vdd with the tank's
* peak swing, its drains sit at vdd and its tail takes the code 15 current.
* Copy run has acquire low, copy acq has acquire high.
vrun_p drive_run_p 0 sin({vdd} {running} {freq})
vrun_n drive_run_n 0 sin({vdd} {-running} {freq})
xrun   drive_run_p drive_run_n vdd vdd tap_run tail_run acq_low vdd vss tune_pair
irun   tail_run 0 {itune}

vacq_p drive_acq_p 0 sin({vdd} {acquire} {freq})
vacq_n drive_acq_n 0 sin({vdd} {-acquire} {freq})
xacq   drive_acq_p drive_acq_n vdd vdd tap_acq tail_acq acq_high vdd vss tune_pair
iacq   tail_acq 0 {itune}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transient, ten periods after four
* ------------------------------------------------------------------------------

save drive_run_p drive_run_n xrun.gate_p xrun.gate_n xrun.lag_p
+    drive_acq_p drive_acq_n xacq.gate_p xacq.gate_n
tran 1p 8n 0 1p
let t_start = 4n
let t_stop  = 8n
let omega   = 2 * pi * 2.5e9

* ------------------------------------------------------------------------------
* Fundamental phase of gate against drive
* ------------------------------------------------------------------------------

* The integrals of each differential voltage against cos and sin over whole
* periods give its phasor, and the lag is the angle of drive over gate.
foreach copy run acq
  let drive = v(drive_{$copy}_p) - v(drive_{$copy}_n)
  let gate  = v(x{$copy}.gate_p) - v(x{$copy}.gate_n)
  let drive_cos = drive * cos(omega * time)
  let drive_sin = drive * sin(omega * time)
  let gate_cos  = gate * cos(omega * time)
  let gate_sin  = gate * sin(omega * time)
  meas tran dc_int integ drive_cos from=$&t_start to=$&t_stop
  meas tran ds_int integ drive_sin from=$&t_start to=$&t_stop
  meas tran gc_int integ gate_cos  from=$&t_start to=$&t_stop
  meas tran gs_int integ gate_sin  from=$&t_start to=$&t_stop
  let cross = gs_int * dc_int - gc_int * ds_int
  let dot   = gc_int * dc_int + gs_int * ds_int
  let lag_{$copy}  = (180 / pi) * atan(cross / dot)
  let gain_{$copy} = sqrt((gc_int^2 + gs_int^2) / (dc_int^2 + ds_int^2))
end

* ------------------------------------------------------------------------------
* Open plate while running
* ------------------------------------------------------------------------------

let plate_min = -1
let plate_max = -1
meas tran plate_min min v(xrun.lag_p) from=$&t_start to=$&t_stop
meas tran plate_max max v(xrun.lag_p) from=$&t_start to=$&t_stop

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "lag_running_deg = $&lag_run"
echo "lag_acquire_deg = $&lag_acq"
echo "gain_running = $&gain_run"
echo "gain_acquire = $&gain_acq"
echo "plate_min_v = $&plate_min"
echo "plate_max_v = $&plate_max"
.endc
.end
