tuning DAC block bench

* ==============================================================================
* dac.sp  tuning DAC output and supply current at every code
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/tune_dac.spice
.include build/cells/bias_dist.spice
.include build/cells/tune_pair.spice

.param vdd     = 1.8
.param slot    = 20n
.param t_core  = 100n
.param t_codes = 200n
.param edge    = 100p
.temp 27

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The DAC and its loads have their own source, so idd holds the DAC alone
vsupply vdd       0 {vdd}
vbench  vdd_bench 0 {vdd}
vground vss       0 0

* ------------------------------------------------------------------------------
* Reference sink and bias
* ------------------------------------------------------------------------------

* Ideal sink, because at ss and -40 C bias_dist holds the pin within 25 mV of
* vss, where no transistor sink stays saturated
iref ibias vss 50u

vbias_en  bias_en  0 {vdd}
vbias_off bias_off 0 0
* The code changes every slot, which the macro never does once acquisition
* has ended, so the gate-line filter stays bypassed from core_en on
xbias ibias bias_en bias_off core_en core_en ngate vdd_bench vss bias_dist

* ------------------------------------------------------------------------------
* Enable and code through kit buffers
* ------------------------------------------------------------------------------

* Code N is held from t_codes + N x slot for one slot
vcore_en core_en_src 0 pulse(0 {vdd} {t_core} {edge} {edge} 1 2)
vtune0   tune0_src   0 pulse(0 {vdd} {t_codes+slot}   {edge} {edge} {slot-edge}   {2*slot})
vtune1   tune1_src   0 pulse(0 {vdd} {t_codes+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vtune2   tune2_src   0 pulse(0 {vdd} {t_codes+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
vtune3   tune3_src   0 pulse(0 {vdd} {t_codes+8*slot} {edge} {edge} {8*slot-edge} {16*slot})

xbuf_core_en core_en_src vss vss vdd_bench vdd_bench core_en sky130_fd_sc_hd__buf_2
xbuf_tune0   tune0_src   vss vss vdd_bench vdd_bench tune0   sky130_fd_sc_hd__buf_2
xbuf_tune1   tune1_src   vss vss vdd_bench vdd_bench tune1   sky130_fd_sc_hd__buf_2
xbuf_tune2   tune2_src   vss vss vdd_bench vdd_bench tune2   sky130_fd_sc_hd__buf_2
xbuf_tune3   tune3_src   vss vss vdd_bench vdd_bench tune3   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* DAC and tuning-pair loads
* ------------------------------------------------------------------------------

xdac vdd vss ngate core_en tune0 tune1 tune2 tune3 outi outq tune_dac

* Pair gates sit at the tank's DC level and the drains see the secondary's resistance
vmeasi taili outi 0
vmeasq tailq outq 0
xpairi vdd vdd spi sni tapi taili vss vdd vss tune_pair
xpairq vdd vdd spq snq tapq tailq vss vdd vss tune_pair
rspi vdd spi 5
rsni vdd sni 5
rspq vdd spq 5
rsnq vdd snq 5

* ------------------------------------------------------------------------------
* Unit device for the saturation knee
* ------------------------------------------------------------------------------

vprobe probe 0 1.0
xmunit probe ngate unit_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrunit vss unit_source vss sky130_fd_pr__res_high_po_0p69 L=0.8

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Saturation knee of one unit
* ------------------------------------------------------------------------------

* The knee is where the unit falls 1 % under its saturation line, which is
* extrapolated from 0.9 V and 1.0 V so that channel-length modulation is not
* counted as lost headroom
save i(vprobe) probe ngate
dc vprobe 0.1 1.0 0.005
let i_unit = -i(vprobe)
let i_top = 0
let i_low = 0
let ngate_v = -1
meas dc i_top find i_unit at=1.0
meas dc i_low find i_unit at=0.9
meas dc ngate_v find v(ngate) at=1.0
let slope = (i_top - i_low) / 0.1
let ratio = i_unit / (i_top - slope * (1.0 - v(probe)))
let v_knee = -1
meas dc v_knee when ratio=0.99 rise=1
let i_unit_ua = i_top * 1e6
set knee_v = $&v_knee
set ngate_v = $&ngate_v
set i_unit_ua = $&i_unit_ua

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

save i(vmeasi) i(vmeasq) i(vsupply) ibias outi outq xdac.dfi[0] xdac.dfq[0]
+ xdac.di[0] xdac.di[14] xdac.dq[0] xdac.dq[14]
tran 20p 520n

let slot    = 20n
let t_codes = 200n
let window  = 8n

* ------------------------------------------------------------------------------
* Off state and wake
* ------------------------------------------------------------------------------

let idd_off = -1
meas tran idd_off avg i(vsupply) from=60n to=95n
let idd_off_ua = -idd_off * 1e6

* Settled once outi stays within 1 % of its code 0 value
let i_final = -1
meas tran i_final avg i(vmeasi) from=180n to=200n
let error = abs(i(vmeasi) / i_final - 1)
let t_settle = -1
meas tran t_settle when error=0.01 cross=last from=100n to=200n
let settle_core_en_ns = (t_settle - 100n) * 1e9

let ibias_v = -1
meas tran ibias_v avg v(ibias) from=180n to=200n

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

let code_i   = vector(16)
let code_q   = vector(16)
let code_idd = vector(16)
let vd_min   = 10
let code = 0
while code lt 16
  let t_stop  = t_codes + (code + 1) * slot
  let t_start = t_stop - window
  let level_i   = -1
  let level_q   = -1
  let level_idd = 1
  meas tran level_i   avg i(vmeasi)  from=$&t_start to=$&t_stop
  meas tran level_q   avg i(vmeasq)  from=$&t_start to=$&t_stop
  meas tran level_idd avg i(vsupply) from=$&t_start to=$&t_stop
  let code_i[code]   = level_i * 1e3
  let code_q[code]   = level_q * 1e3
  let code_idd[code] = -level_idd * 1e3
  foreach node xdac.dfi[0] xdac.dfq[0] xdac.di[0] xdac.di[14] xdac.dq[0] xdac.dq[14]
    let level_v = 10
    meas tran level_v min v($node) from=$&t_start to=$&t_stop
    let vd_min = min(vd_min, level_v)
  end
  let code = code + 1
end

let step_max     = 0
let step_min     = 1
let mismatch_max = 0
let code = 1
while code lt 16
  let step_i   = code_i[code] - code_i[code - 1]
  let step_q   = code_q[code] - code_q[code - 1]
  let step_max = max(step_max, max(step_i, step_q))
  let step_min = min(step_min, min(step_i, step_q))
  let code = code + 1
end
let code = 0
while code lt 16
  let mismatch     = 200 * abs(code_i[code] - code_q[code]) / (code_i[code] + code_q[code])
  let mismatch_max = max(mismatch_max, mismatch)
  let code = code + 1
end
let step_max_ua = step_max * 1e3
let step_min_ua = step_min * 1e3
let idd_ma_min  = vecmin(code_idd)
let idd_ma_max  = vecmax(code_idd)
let headroom_mv = (vd_min - $knee_v) * 1e3

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let code = 0
while code lt 16
  let value_i = code_i[code]
  let value_q = code_q[code]
  echo "i_code{$&code}_ma = $&value_i"
  echo "iq_code{$&code}_ma = $&value_q"
  let code = code + 1
end
echo "step_max_ua = $&step_max_ua"
echo "step_min_ua = $&step_min_ua"
echo "mismatch_iq_max_pct = $&mismatch_max"
echo "idd_ma_min = $&idd_ma_min"
echo "idd_ma_max = $&idd_ma_max"
echo "idd_off_ua = $&idd_off_ua"
echo "settle_core_en_ns = $&settle_core_en_ns"
echo "ibias_v = $&ibias_v"
echo "ngate_v = $ngate_v"
echo "i_unit_ua = $i_unit_ua"
echo "vd_min_v = $&vd_min"
echo "knee_v = $knee_v"
echo "headroom_mv = $&headroom_mv"
.endc
.end
