* ==============================================================================
* wake_seq_cosim.spice  wake_seq in Icarus through XSPICE bridges
* ==============================================================================

* The calling deck defines the d_cosim model wake_seq_vvp, because sign-off
* decks run in their own folder and only the deck knows the project root.
* Give it delay=10p, since the default output delay of d_cosim is 1 ns:
* .model wake_seq_vvp d_cosim simulation="ivlng" delay=10p
* + sim_args=["$ROOT/build/seq/wake_seq.vvp"]

.subckt wake_seq_cosim clk enable code0 code1 code2 code3
+ bias_en bias_off core_en acquire ready tune0 tune1 tune2 tune3

.model wake_seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model wake_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Vectors follow the module's port order, buses from the top bit
ainputs [clk enable code3 code2 code1 code0]
+ [d_clk d_enable d_code3 d_code2 d_code1 d_code0] wake_seq_in
asequencer [d_clk d_enable d_code3 d_code2 d_code1 d_code0]
+ [d_bias_en d_bias_off d_core_en d_acquire d_ready d_tune3 d_tune2 d_tune1 d_tune0] wake_seq_vvp
aoutputs [d_bias_en d_bias_off d_core_en d_acquire d_ready d_tune3 d_tune2 d_tune1 d_tune0]
+ [bias_en bias_off core_en acquire ready tune3 tune2 tune1 tune0] wake_seq_out

.ends wake_seq_cosim
