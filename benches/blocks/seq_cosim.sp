* seq_cosim.sp  wake_seq in d_cosim, wake-up and power-down timing

* ==============================================================================
* seq_cosim.sp  wake_seq co-simulation, wake-up and power-down timing
* ==============================================================================

* Run from the project root after make seq
.include netlist/wake_seq_cosim.spice
.model wake_seq_vvp d_cosim simulation="ivlng" delay=10p sim_args=["build/seq/wake_seq.vvp"]

.param vdd       = 1.8
.param period    = 25n
.param edge      = 100p
.param t_early   = 51n
.param t_off     = 300n
.param t_late    = 403n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Clock edges cross half supply at 2.05 ns + k x 25 ns. The first wake-up
* starts 1 ns before an edge and the second 1 ns after one, the two ends of
* the wake-up window.
vclk clk 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
venable enable 0 pwl(0 0 {t_early} 0 {t_early+edge} {vdd} {t_off} {vdd} {t_off+edge} 0
+                    {t_late} 0 {t_late+edge} {vdd})

* Code 0101
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}

xseq clk enable code0 code1 code2 code3 bias_en bias_off core_en acquire ready
+    tune0 tune1 tune2 tune3 wake_seq_cosim

.control
set num_threads=1
save enable bias_en bias_off core_en acquire ready tune0 tune1 tune2 tune3
tran 10p 620n

* ------------------------------------------------------------------------------
* Wake-up, enable 1 ns before a clock edge
* ------------------------------------------------------------------------------

let t_up = -1
let t_bias = -1
let t_core = -1
let t_acq_on = -1
let t_acq_off = -1
let t_ready = -1
meas tran t_up      when v(enable)=0.9  rise=1
meas tran t_bias    when v(bias_en)=0.9 rise=1
meas tran t_core    when v(core_en)=0.9 rise=1
meas tran t_acq_on  when v(acquire)=0.9 rise=1
meas tran t_acq_off when v(acquire)=0.9 fall=1
meas tran t_ready   when v(ready)=0.9   rise=1

let t_bias_en_ns     = (t_bias - t_up) * 1e9
let t_core_en_ns     = (t_core - t_up) * 1e9
let t_acquire_on_ns  = (t_acq_on - t_up) * 1e9
let t_acquire_off_ns = (t_acq_off - t_up) * 1e9
let t_ready_ns       = (t_ready - t_up) * 1e9

* Tune bits in the middle of acquire and one cycle after it
let at_acquire = (t_acq_on + t_acq_off) / 2
let at_after   = t_acq_off + 25n
let tune_acquire = 0
let tune_after   = 0
let weight = 1
foreach bit tune0 tune1 tune2 tune3
  let level = -1
  meas tran level find v($bit) at=$&at_acquire
  let tune_acquire = tune_acquire + weight * (level gt 0.9)
  let level = -1
  meas tran level find v($bit) at=$&at_after
  let tune_after = tune_after + weight * (level gt 0.9)
  let weight = weight * 2
end

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

let t_down = -1
let t_bias_down = -1
let t_ready_down = -1
meas tran t_down       when v(enable)=0.9  fall=1
meas tran t_bias_down  when v(bias_en)=0.9 fall=1
meas tran t_ready_down when v(ready)=0.9   fall=1
let t_bias_off_ns  = (t_bias_down - t_down) * 1e9
let t_ready_off_ns = (t_ready_down - t_down) * 1e9

* ------------------------------------------------------------------------------
* Wake-up, enable 1 ns after a clock edge
* ------------------------------------------------------------------------------

let t_up2 = -1
let t_core2 = -1
let t_ready2 = -1
meas tran t_up2    when v(enable)=0.9  rise=2
meas tran t_core2  when v(core_en)=0.9 rise=2
meas tran t_ready2 when v(ready)=0.9   rise=2
let t_core_en_late_ns = (t_core2 - t_up2) * 1e9
let t_ready_late_ns   = (t_ready2 - t_up2) * 1e9

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "t_bias_en_ns = $&t_bias_en_ns"
echo "t_core_en_ns = $&t_core_en_ns"
echo "t_acquire_on_ns = $&t_acquire_on_ns"
echo "t_acquire_off_ns = $&t_acquire_off_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "tune_acquire = $&tune_acquire"
echo "tune_after = $&tune_after"
echo "t_bias_off_ns = $&t_bias_off_ns"
echo "t_ready_off_ns = $&t_ready_off_ns"
echo "t_core_en_late_ns = $&t_core_en_late_ns"
echo "t_ready_late_ns = $&t_ready_late_ns"
.endc
.end
