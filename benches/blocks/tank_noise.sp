* ==============================================================================
* tank_noise.sp  start-up noise current across tank I at 2.4 GHz
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/bias_dist.spice
.include build/cells/tail_mirror.spice
.include build/cells/tune_dac.spice
.include build/cells/gm_pair.spice
.include build/cells/tank_cap.spice
.include build/cells/tune_pair.spice
.include build/cells/sf_buffer.spice
.include netlist/xfmr.spice
.include netlist/mixer_load.spice
.include netlist/enkwad_core.spice
.include benches/fixture.spice

.param vdd     = 1.8
.param code    = 8
.param acquire = 0
.temp 27

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsupply vdd        0 {vdd}
vdig    vdig       0 {vdd}
vref    ref_supply 0 {vdd}
xref    ibias ref_supply 0 ref_sink

* ------------------------------------------------------------------------------
* Static enables through kit buffers
* ------------------------------------------------------------------------------

* A .noise needs a DC operating point, so the enables are DC levels
vbias_en  set_bias_en  0 {vdd}
vbias_off set_bias_off 0 0
vcore_en  set_core_en  0 {vdd}
vacquire  set_acquire  0 {vdd * acquire}
vtune0    set_tune0    0 {vdd * (code % 2)}
vtune1    set_tune1    0 {vdd * (floor(code / 2) % 2)}
vtune2    set_tune2    0 {vdd * (floor(code / 4) % 2)}
vtune3    set_tune3    0 {vdd * (floor(code / 8) % 2)}

xdrive_bias_en  set_bias_en  0 0 vdig vdig bias_en  sky130_fd_sc_hd__buf_1
xdrive_bias_off set_bias_off 0 0 vdig vdig bias_off sky130_fd_sc_hd__buf_1
xdrive_core_en  set_core_en  0 0 vdig vdig core_en  sky130_fd_sc_hd__buf_1
xdrive_acquire  set_acquire  0 0 vdig vdig acquire  sky130_fd_sc_hd__buf_1
xdrive_tune0    set_tune0    0 0 vdig vdig tune0    sky130_fd_sc_hd__buf_1
xdrive_tune1    set_tune1    0 0 vdig vdig tune1    sky130_fd_sc_hd__buf_1
xdrive_tune2    set_tune2    0 0 vdig vdig tune2    sky130_fd_sc_hd__buf_1
xdrive_tune3    set_tune3    0 0 vdig vdig tune3    sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Core and mixer loads
* ------------------------------------------------------------------------------

xcore    vdd 0 ibias bias_en bias_off core_en acquire tune0 tune1 tune2 tune3
+        lo_ip lo_in lo_qp lo_qn ip in qp qn enkwad_core
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load
xload_qp lo_qp 0 mixer_load
xload_qn lo_qn 0 mixer_load

* 1 A into ip and out of in for the impedance, and the input of the .noise
itest in ip dc 0 ac 1

* ------------------------------------------------------------------------------
* Poly noise check
* ------------------------------------------------------------------------------

* A lone kit poly resistor, whose .noise current must equal sqrt(4kT/R)
xpoly  poly 0 0 sky130_fd_pr__res_high_po_0p69 L=10
ipoly  0 poly dc 1u ac 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* A failed operating point falls back to a transient one without an error,
* so the tail current and the tank levels are checked against the design
op
let op_tail_ma        = @m.xcore.xtail.xmsi.msky130_fd_pr__nfet_01v8[id] * 1e3
let op_tank_cm_v      = (v(ip) + v(in)) / 2
let op_tank_offset_mv = (v(ip) - v(in)) * 1e3
let op_sane = (op_tail_ma gt 1.0) and (op_tail_ma lt 1.3)
+         and (op_tank_cm_v gt 1.75) and (abs(op_tank_offset_mv) lt 1)
let poly_ohm = v(poly) / 1u
set op_tail_ma        = $&op_tail_ma
set op_tank_cm_v      = $&op_tank_cm_v
set op_tank_offset_mv = $&op_tank_offset_mv
set op_sane           = $&op_sane
set poly_ohm          = $&poly_ohm

* ------------------------------------------------------------------------------
* Tank impedance
* ------------------------------------------------------------------------------

ac lin 1 2.4g 2.4g
let tank_z_ohm = abs(v(ip) - v(in))
set tank_z_ohm = $&tank_z_ohm

* ------------------------------------------------------------------------------
* Noise across tank I
* ------------------------------------------------------------------------------

* The output noise is split by where each generator sits, and each part is
* divided by |Z| to give a current across the tank. Tank I's own density counts
* its pair, its windings and the tuning pair on its secondary. Tank Q's devices
* reach ip and in through the coupling but are kept apart, since the transient
* benches seed tank Q with a source of its own.
noise v(ip,in) itest lin 1 2.4g 2.4g 1
setplot noise1
let total_sq = onoise_spectrum * onoise_spectrum
foreach side i q
  let part_sq = 0
  foreach cell xgm xtune
    foreach fet xm1 xm2
      let part    = v("onoise.m.xcore.{$cell}_{$side}.{$fet}.msky130_fd_pr__nfet_01v8")
      let part_sq = part_sq + part * part
    end
  end
  let part    = v("onoise.m.xcore.xtune_{$side}.xms.msky130_fd_pr__nfet_01v8")
  let part_sq = part_sq + part * part
  foreach tap 0 1 2 3 4
    foreach section rbody rhead
      let part    = v("onoise_r.xcore.xtune_{$side}.xrt[{$tap}].x0.{$section}")
      let part_sq = part_sq + part * part
    end
  end
  foreach winding rp1 rp2 rs1 rs2
    let part    = v("onoise_r.xcore.xxfmr.{$winding}{$side}")
    let part_sq = part_sq + part * part
  end
  let poly_sq = 0
  foreach poly xrp xrn xrbp xrbn
    foreach section rbody rhead
      let part    = v("onoise_r.xcore.xtune_{$side}.{$poly}.x0.{$section}")
      let poly_sq = poly_sq + part * part
    end
  end
  let sq_$side   = part_sq + poly_sq
  let poly_$side = poly_sq
end
let rest_sq = total_sq - sq_i - sq_q
if rest_sq lt 0
  let rest_sq = 0
end

let tank_in_pa_rthz         = 1e12 * sqrt(sq_i) / $tank_z_ohm
let tank_in_coupled_pa_rthz = 1e12 * sqrt(sq_q) / $tank_z_ohm
let tank_in_rest_pa_rthz    = 1e12 * sqrt(rest_sq) / $tank_z_ohm
let tank_in_total_pa_rthz   = 1e12 * onoise_spectrum / $tank_z_ohm
let poly_share_pct          = 100 * poly_i / sq_i
let sigma_ua                = 1e6 * 1e-12 * tank_in_pa_rthz / sqrt(2 * 20p)
set tank_in_pa_rthz         = $&tank_in_pa_rthz
set tank_in_coupled_pa_rthz = $&tank_in_coupled_pa_rthz
set tank_in_rest_pa_rthz    = $&tank_in_rest_pa_rthz
set tank_in_total_pa_rthz   = $&tank_in_total_pa_rthz
set poly_share_pct          = $&poly_share_pct
set sigma_ua                = $&sigma_ua

* ------------------------------------------------------------------------------
* Poly resistor noise
* ------------------------------------------------------------------------------

noise v(poly) ipoly lin 1 1meg 1meg
let poly_noise_ratio = inoise_spectrum / sqrt(4 * boltz * (27 - kelvin) / $poly_ohm)
set poly_noise_ratio = $&poly_noise_ratio

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "op_tail_ma = $op_tail_ma"
echo "op_tank_cm_v = $op_tank_cm_v"
echo "op_tank_offset_mv = $op_tank_offset_mv"
echo "op_sane = $op_sane"
echo "tank_z_ohm = $tank_z_ohm"
echo "tank_in_pa_rthz = $tank_in_pa_rthz"
echo "tank_in_coupled_pa_rthz = $tank_in_coupled_pa_rthz"
echo "tank_in_rest_pa_rthz = $tank_in_rest_pa_rthz"
echo "tank_in_total_pa_rthz = $tank_in_total_pa_rthz"
echo "poly_share_pct = $poly_share_pct"
echo "poly_noise_ratio = $poly_noise_ratio"
echo "sigma_ua = $sigma_ua"
.endc

.end
