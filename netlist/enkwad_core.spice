* ==============================================================================
* enkwad_core.spice  analog core of the enkwad quadrature oscillator
* ==============================================================================
* Leaf cells come from cells/*.sch, the transformer pair from xfmr.spice.
* ip, in, qp and qn are the tank nodes, brought out for start-up noise.

.subckt enkwad_core vdd vss ibias bias_en bias_off core_en acquire
+ tune0 tune1 tune2 tune3 lo_ip lo_in lo_qp lo_qn ip in qp qn

* ------------------------------------------------------------------------------
* Digital inputs to the analog switches
* ------------------------------------------------------------------------------

xbuf_bias_en  bias_en  vss vss vdd vdd bias_en_b  sky130_fd_sc_hd__buf_2
xbuf_bias_off bias_off vss vss vdd vdd bias_off_b sky130_fd_sc_hd__buf_2
xbuf_core_en  core_en  vss vss vdd vdd core_en_b  sky130_fd_sc_hd__buf_2
xbuf_acquire  acquire  vss vss vdd vdd acquire_b  sky130_fd_sc_hd__buf_2
xbuf_tune0    tune0    vss vss vdd vdd tune0_b    sky130_fd_sc_hd__buf_2
xbuf_tune1    tune1    vss vss vdd vdd tune1_b    sky130_fd_sc_hd__buf_2
xbuf_tune2    tune2    vss vss vdd vdd tune2_b    sky130_fd_sc_hd__buf_2
xbuf_tune3    tune3    vss vss vdd vdd tune3_b    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias, tails and tuning DAC on one gate line
* ------------------------------------------------------------------------------

xbias  ibias bias_en_b bias_off_b core_en_b acquire_b ngate vdd vss bias_dist
xtail  ngate core_en_b taili tailq vss                  tail_mirror
xdac   vdd vss ngate core_en_b tune0_b tune1_b tune2_b tune3_b tunei tuneq tune_dac

* ------------------------------------------------------------------------------
* Tanks
* ------------------------------------------------------------------------------

xgm_i  ip in taili vss                                  gm_pair
xgm_q  qp qn tailq vss                                  gm_pair
xcap_i ip in vss                                        tank_cap
xcap_q qp qn vss                                        tank_cap
xxfmr  ip in vdd is1 is2 isc qp qn vdd qs1 qs2 qsc vss  xfmr_pair

* ------------------------------------------------------------------------------
* Tuning pairs
* ------------------------------------------------------------------------------
* The I secondary is driven by tank Q straight and the Q secondary by tank I
* crossed. With the opposite sign on one pair the tanks lock in phase or
* anti-phase instead of in quadrature. The secondary centre taps return to vdd
* through the pairs' damping resistors.

xtune_i qp qn is1 is2 isc tunei acquire_b vdd vss       tune_pair
xtune_q in ip qs1 qs2 qsc tuneq acquire_b vdd vss       tune_pair

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

xbuf_i ip in lo_ip lo_in ngate vdd vss                  sf_buffer
xbuf_q qp qn lo_qp lo_qn ngate vdd vss                  sf_buffer

* ------------------------------------------------------------------------------
* Estimated routing between the leaves
* ------------------------------------------------------------------------------
* The drawn leaves bring their own wiring from extraction. What stays here is
* the routing of the core's top level, which is not drawn: the tank nodes to
* the other tank's tuning pair, the secondaries to their pair, and the gate
* line across the tails, DAC and buffers.

cdrive_ip  ip  vss 40f
cdrive_in  in  vss 40f
cdrive_qp  qp  vss 40f
cdrive_qn  qn  vss 40f
csec_is1   is1 vss 25f
csec_is2   is2 vss 25f
csec_qs1   qs1 vss 25f
csec_qs2   qs2 vss 25f
cgate_line ngate vss 100f

.ends enkwad_core
