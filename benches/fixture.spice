* ==============================================================================
* fixture.spice  shared bench fixtures of the enkwad benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Reference sink
* ------------------------------------------------------------------------------
* The chip's bias generator sinks 50 uA from ibias through a kit nfet. It has
* its own supply, so none of its current counts as the macro's.

.subckt ref_sink ibias supply vss iref=50u
iref  supply nref {iref}
xdiode nref nref vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4
+ ad=11.6 as=11.6 pd=62.32 ps=62.32 nrd=0.00725 nrs=0.00725
xsink ibias nref vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4
+ ad=11.6 as=11.6 pd=62.32 ps=62.32 nrd=0.00725 nrs=0.00725
.ends ref_sink

* ------------------------------------------------------------------------------
* Wake-up drive without the sequencer
* ------------------------------------------------------------------------------
* Static benches replay the sequencer's order with 100 ps edges through kit
* buffers: bias at t_bias, core and acquire at t_core, the code once acquire
* ends.

.subckt wake_drive bias_en bias_off core_en acquire tune0 tune1 tune2 tune3 vdig vss
+ code=8 t_bias=0.5n t_core=15n t_acquire=25n
.param t_code = {t_core + t_acquire}
.param edge   = 100p
vbias_en  set_bias_en  vss pwl(0 0 {t_bias} 0 {t_bias + edge} {vdd})
vbias_off set_bias_off vss pwl(0 {vdd} {t_bias} {vdd} {t_bias + edge} 0)
vcore_en  set_core_en  vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd})
vacquire  set_acquire  vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd}
+                              {t_code} {vdd} {t_code + edge} 0)
vtune0 set_tune0 vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd}
+                        {t_code} {vdd} {t_code + edge} {vdd * (code % 2)})
vtune1 set_tune1 vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd}
+                        {t_code} {vdd} {t_code + edge} {vdd * (floor(code / 2) % 2)})
vtune2 set_tune2 vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd}
+                        {t_code} {vdd} {t_code + edge} {vdd * (floor(code / 4) % 2)})
vtune3 set_tune3 vss pwl(0 0 {t_core} 0 {t_core + edge} {vdd}
+                        {t_code} {vdd} {t_code + edge} {vdd * (floor(code / 8) % 2)})

* kit cells drive the pins, as the sequencer's would
xdrive_bias_en  set_bias_en  vss vss vdig vdig bias_en  sky130_fd_sc_hd__buf_1
xdrive_bias_off set_bias_off vss vss vdig vdig bias_off sky130_fd_sc_hd__buf_1
xdrive_core_en  set_core_en  vss vss vdig vdig core_en  sky130_fd_sc_hd__buf_1
xdrive_acquire  set_acquire  vss vss vdig vdig acquire  sky130_fd_sc_hd__buf_1
xdrive_tune0    set_tune0    vss vss vdig vdig tune0    sky130_fd_sc_hd__buf_1
xdrive_tune1    set_tune1    vss vss vdig vdig tune1    sky130_fd_sc_hd__buf_1
xdrive_tune2    set_tune2    vss vss vdig vdig tune2    sky130_fd_sc_hd__buf_1
xdrive_tune3    set_tune3    vss vss vdig vdig tune3    sky130_fd_sc_hd__buf_1
.ends wake_drive

* ------------------------------------------------------------------------------
* Forced start in the wrong mode
* ------------------------------------------------------------------------------
* Quadrature currents with Q leading I drive both tanks for t_force from
* t_start, so the tanks begin in the mode that must die out. The default
* 2.0 GHz is near the wrong mode's frequency during acquire, which lies well
* below its frequency at the running code.

.subckt force_mode ip in qp qn amplitude=0 t_start=15n t_force=10n frequency=2.0g
bforce_i ip in i = {amplitude} * sin(2 * pi * {frequency} * time)
+        * (time > {t_start}) * (time < {t_start + t_force})
bforce_q qp qn i = {amplitude} * cos(2 * pi * {frequency} * time)
+        * (time > {t_start}) * (time < {t_start + t_force})
.ends force_mode

* ------------------------------------------------------------------------------
* Macro with static enables, mixer loads and start-up noise
* ------------------------------------------------------------------------------
* Only vdd feeds the macro. The drivers and the reference have supplies of
* their own inside the fixture. The noise draws sit off the 100 ps grid of the
* digital edges, since coincident breakpoints stall the time step.

.subckt static_macro vdd vss lo_ip lo_in lo_qp lo_qn code=8 force=0 t_noise=10.0037n
+ iref=50u
vdig       vdig       vss {vdd}
vref       ref_supply vss {vdd}
xref       ibias ref_supply vss ref_sink iref={iref}
xdrive     bias_en bias_off core_en acquire tune0 tune1 tune2 tune3 vdig vss
+          wake_drive code={code}
xcore      vdd vss ibias bias_en bias_off core_en acquire tune0 tune1 tune2 tune3
+          lo_ip lo_in lo_qp lo_qn ip in qp qn enkwad_core
xnoise     ip in qp qn start_noise t_start={t_noise}
xforce     ip in qp qn force_mode amplitude={force}
xload_ip   lo_ip vss mixer_load
xload_in   lo_in vss mixer_load
xload_qp   lo_qp vss mixer_load
xload_qn   lo_qn vss mixer_load
.ends static_macro

* ------------------------------------------------------------------------------
* Macro woken by its sequencer
* ------------------------------------------------------------------------------
* The deck defines the d_cosim model wake_seq_vvp, since only it knows the
* project root. The clock runs at 40 MHz and enable rises at t_enable. The
* start-up noise begins 5 ns before core_en, which rises three clock periods
* after the first clock edge that sees enable.

.subckt seq_macro vdd vss enable_out ready lo_ip lo_in lo_qp lo_qn code=8 t_enable=24n
.param t_noise = {25n * ceil(t_enable / 25n) + 70.0037n}
vdig       vdig       vss {vdd}
vref       ref_supply vss {vdd}
xref       ibias ref_supply vss ref_sink
vclock     set_clk    vss pulse(0 {vdd} 25n 100p 100p 12.4n 25n)
venable    set_enable vss pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
vcode0     set_code0  vss {vdd * (code % 2)}
vcode1     set_code1  vss {vdd * (floor(code / 2) % 2)}
vcode2     set_code2  vss {vdd * (floor(code / 4) % 2)}
vcode3     set_code3  vss {vdd * (floor(code / 8) % 2)}
xdrive_clk set_clk    vss vss vdig vdig clk        sky130_fd_sc_hd__buf_1
xdrive_en  set_enable vss vss vdig vdig enable_out sky130_fd_sc_hd__buf_1
xdrive_c0  set_code0  vss vss vdig vdig code0      sky130_fd_sc_hd__buf_1
xdrive_c1  set_code1  vss vss vdig vdig code1      sky130_fd_sc_hd__buf_1
xdrive_c2  set_code2  vss vss vdig vdig code2      sky130_fd_sc_hd__buf_1
xdrive_c3  set_code3  vss vss vdig vdig code3      sky130_fd_sc_hd__buf_1
xseq       clk enable_out code0 code1 code2 code3 bias_en bias_off core_en acquire
+          ready tune0 tune1 tune2 tune3 wake_seq_cosim
xcore      vdd vss ibias bias_en bias_off core_en acquire tune0 tune1 tune2 tune3
+          lo_ip lo_in lo_qp lo_qn ip in qp qn enkwad_core
xnoise     ip in qp qn start_noise t_start={t_noise}
xload_ip   lo_ip vss mixer_load
xload_in   lo_in vss mixer_load
xload_qp   lo_qp vss mixer_load
xload_qn   lo_qn vss mixer_load
.ends seq_macro
