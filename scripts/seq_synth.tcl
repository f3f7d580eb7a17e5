# ==============================================================================
# seq_synth.tcl  wake_seq synthesis onto sky130_fd_sc_hd
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $::env(SEQ_BUILD)

# Power-gating, probe and clock-gating cells stay out, as in the stock flow
set dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__dlclkp_* sky130_fd_sc_hd__sdlclkp_*}
set abc_dont_use {}
foreach pattern $dont_use {
    lappend abc_dont_use -dont_use $pattern
}

# ------------------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------------------

read_slang rtl/wake_seq.sv --top wake_seq
hierarchy -check -top wake_seq
synth -top wake_seq -flatten

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
dfflibmap -liberty $liberty {*}$abc_dont_use
opt -purge
abc -liberty $liberty {*}$abc_dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
setundef -zero
check -assert -noinit
yosys rename -enumerate

# ------------------------------------------------------------------------------
# Reports and netlists
# ------------------------------------------------------------------------------

tee -o $out/wake_seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/wake_seq_cells.v
write_json $out/wake_seq_cells.json
