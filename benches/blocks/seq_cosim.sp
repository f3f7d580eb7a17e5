* seq_cosim.sp  wake_seq in d_cosim through the interface buffers

* ==============================================================================
* seq_cosim.sp  wake_seq co-simulation with interface buffers
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply = 1.8
.param period = 25n
.param t_enable = 100n
.param t_disable = 400n
.temp 27

* ------------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------------

vsupply supply_in 0 {supply}
rsupply supply_in vdd 0.5
cdecouple vdd 0 20p
vground vss 0 0

* Clock edges at 1 ns + k x 25 ns, so enable rises 1 ns before an edge
vclock clk_src 0 pulse(0 {supply} 1n 100p 100p {period/2-100p} {period})
rclock clk_src clk 50
venable enable_src 0 pulse(0 {supply} {t_enable} 100p 100p {t_disable-t_enable} 1u)
renable enable_src enable 50

* Static code 0101
vcode3 code3 0 0
vcode2 code2 0 {supply}
vcode1 code1 0 0
vcode0 code0 0 {supply}

* ------------------------------------------------------------------------------
* Sequencer in Icarus
* ------------------------------------------------------------------------------

.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p
.model sequencer d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"]

ainputs [clk enable code3 code2 code1 code0]
+ [d_clk d_enable d_code3 d_code2 d_code1 d_code0] to_logic
asequencer [d_clk d_enable d_code3 d_code2 d_code1 d_code0]
+ [d_bias_en d_bias_off d_core_en d_acquire d_ready d_tune3 d_tune2 d_tune1 d_tune0] sequencer
aoutputs [d_bias_en d_bias_off d_core_en d_acquire d_ready d_tune3 d_tune2 d_tune1 d_tune0]
+ [bias_en bias_off core_en acquire ready tune3 tune2 tune1 tune0] to_analog

* ------------------------------------------------------------------------------
* Interface buffers and switch-gate loads
* ------------------------------------------------------------------------------

* 100 fF on every buffer stands for the analog switch gates and their wire
xbuf_bias_en  bias_en  vss vss vdd vdd sw_bias_en  sky130_fd_sc_hd__buf_2
xbuf_bias_off bias_off vss vss vdd vdd sw_bias_off sky130_fd_sc_hd__buf_2
xbuf_core_en  core_en  vss vss vdd vdd sw_core_en  sky130_fd_sc_hd__buf_2
xbuf_acquire  acquire  vss vss vdd vdd sw_acquire  sky130_fd_sc_hd__buf_2
xbuf_ready    ready    vss vss vdd vdd sw_ready    sky130_fd_sc_hd__buf_2
xbuf_tune3    tune3    vss vss vdd vdd sw_tune3    sky130_fd_sc_hd__buf_2
xbuf_tune2    tune2    vss vss vdd vdd sw_tune2    sky130_fd_sc_hd__buf_2
xbuf_tune1    tune1    vss vss vdd vdd sw_tune1    sky130_fd_sc_hd__buf_2
xbuf_tune0    tune0    vss vss vdd vdd sw_tune0    sky130_fd_sc_hd__buf_2
cload_bias_en  sw_bias_en  0 100f
cload_bias_off sw_bias_off 0 100f
cload_core_en  sw_core_en  0 100f
cload_acquire  sw_acquire  0 100f
cload_ready    sw_ready    0 100f
cload_tune3    sw_tune3    0 100f
cload_tune2    sw_tune2    0 100f
cload_tune1    sw_tune1    0 100f
cload_tune0    sw_tune0    0 100f

.control
set num_threads=1
save enable sw_bias_en sw_bias_off sw_core_en sw_acquire sw_ready sw_tune3 sw_tune2 sw_tune1 sw_tune0
tran 10p 450n

* Sentinels, so that a failed measurement prints an impossible figure
let t_up = -1
let t_down = -1
let t_bias = -1
let t_core = -1
let t_acquire_rise = -1
let t_acquire_fall = -1
let t_ready = -1
let t_bias_off = -1
let t_core_off = -1
let t_ready_off = -1

* ------------------------------------------------------------------------------
* Wake-up
* ------------------------------------------------------------------------------

meas tran t_up           when v(enable)=0.9      rise=1
meas tran t_down         when v(enable)=0.9      fall=1
meas tran t_bias         when v(sw_bias_en)=0.9  td=50n rise=1
meas tran t_core         when v(sw_core_en)=0.9  td=50n rise=1
meas tran t_acquire_rise when v(sw_acquire)=0.9  td=50n rise=1
meas tran t_acquire_fall when v(sw_acquire)=0.9  td=50n fall=1
meas tran t_ready        when v(sw_ready)=0.9    td=50n rise=1

let t_bias_en_ns      = (t_bias - t_up) * 1e9
let t_core_en_ns      = (t_core - t_up) * 1e9
let t_acquire_ns      = (t_acquire_rise - t_up) * 1e9
let t_acquire_fall_ns = (t_acquire_fall - t_up) * 1e9
let t_ready_ns        = (t_ready - t_up) * 1e9

* ------------------------------------------------------------------------------
* Tune bits in the middle of acquire and one cycle after it
* ------------------------------------------------------------------------------

let at_acquire = (t_acquire_rise + t_acquire_fall) / 2
let at_after   = t_acquire_fall + 25n
let tune_acquire = 0
let tune_after   = 0
let weight = 1
foreach bit sw_tune0 sw_tune1 sw_tune2 sw_tune3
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

meas tran t_bias_off  when v(sw_bias_en)=0.9 td=300n fall=1
meas tran t_core_off  when v(sw_core_en)=0.9 td=300n fall=1
meas tran t_ready_off when v(sw_ready)=0.9   td=300n fall=1
let t_off = t_bias_off
if t_core_off gt t_off
  let t_off = t_core_off
end
if t_ready_off gt t_off
  let t_off = t_ready_off
end
if t_bias_off lt 0 or t_core_off lt 0 or t_ready_off lt 0
  let t_off = -1
end
let t_off_ns = (t_off - t_down) * 1e9

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "t_bias_en_ns = $&t_bias_en_ns"
echo "t_core_en_ns = $&t_core_en_ns"
echo "t_acquire_ns = $&t_acquire_ns"
echo "t_acquire_fall_ns = $&t_acquire_fall_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "tune_acquire = $&tune_acquire"
echo "tune_after = $&tune_after"
echo "t_off_ns = $&t_off_ns"
.endc
.end
