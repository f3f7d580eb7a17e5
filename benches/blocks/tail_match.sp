core tail mirror block bench

* ==============================================================================
* tail_match.sp  I to Q mismatch of the core tail currents
* ==============================================================================

.param iref = 200u
.param drop = 0.92

* ------------------------------------------------------------------------------
* Gate line
* ------------------------------------------------------------------------------

* bias_dist mirrors the 50 uA of ibias four times into one diode-connected unit
* over its own degeneration resistor. About 200 uA reaches it at tt on the
* transistor reference sink (benches/blocks/bias_input.sp).
vsupply vdd 0 {vdd}
iref    vdd ngate {iref}
xmaster ngate ngate master 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125
xrmaster 0 master 0 sky130_fd_pr__res_high_po_2p85 L=14.56

* ------------------------------------------------------------------------------
* Enable and tail nodes
* ------------------------------------------------------------------------------

* The gm pairs hold their tails one gate-source drop under the tank common
* mode at vdd. The macro's operating point puts them at 0.88 V at tt, 0.66 V
* at ss_cold and 1.12 V at ff_hot, each within 40 mV of vdd less 0.92 V.
vcore_en core_en 0 {vdd}
vtaili   taili   0 {vdd - drop}
vtailq   tailq   0 {vdd - drop}

xdut ngate core_en taili tailq 0 tail_mirror

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let itail_i_ma   = -i(vtaili) * 1e3
let itail_q_ma   = -i(vtailq) * 1e3
let mismatch_pct = 200 * (itail_i_ma - itail_q_ma) / (itail_i_ma + itail_q_ma)
echo "itail_i_ma = $&itail_i_ma"
echo "itail_q_ma = $&itail_q_ma"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
