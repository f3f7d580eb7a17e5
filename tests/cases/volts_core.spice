* ==============================================================================
* volts_core.spice  two-level netlist for the device-voltage reader
* ==============================================================================

.subckt pair d1 d2 tail vss
xa d1 d2 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
xb d2 d1 tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
xr tail vss vss sky130_fd_pr__res_high_po_0p35 L=2
.ends

.subckt load top out vdd
xp out top vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends

.subckt enkwad_core vdd vss ip in
xgm ip in tail vss pair
xld bias ip vdd load
.ends

.subckt seq_macro vdd vss enable_out ready lo_ip lo_in lo_qp lo_qn
xcore vdd vss ip in enkwad_core
.ends
