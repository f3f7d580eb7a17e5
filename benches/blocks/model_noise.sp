tank I of enkwad, noise across the tank and of the gm pair over a period

* ==============================================================================
* model_noise.sp  noise densities behind the noise factor of the core
* ==============================================================================
* The tank of model_tank.sp with the other tank's tuning-pair gates added is
* run at its operating point for the noise across it. The gm pair is held at
* eight phases of a cosine of amplitude swing, a quarter period, for its
* differential noise current at each.

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice

.param code    = 0
.param swing   = 1.0
.param freq    = 2.4g
.param c_drive = 40f
.param c_sec   = 25f
.csparam frequency = {freq}
.csparam amplitude = {swing}
.csparam supply    = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and static enables
* ------------------------------------------------------------------------------

vsupply vdd        0 {vdd}
vref    ref_supply 0 {vdd}
xref    ibias ref_supply 0 ref_sink

vbias_en  bias_en  0 {vdd}
vbias_off bias_off 0 0
vcore_en  core_en  0 {vdd}
vacquire  acquire  0 0
vtune0    tune0    0 {vdd * (code % 2)}
vtune1    tune1    0 {vdd * (floor(code / 2) % 2)}
vtune2    tune2    0 {vdd * (floor(code / 4) % 2)}
vtune3    tune3    0 {vdd * (floor(code / 8) % 2)}

xbias ibias bias_en bias_off core_en acquire ngate vdd 0 bias_dist
xdac  vdd 0 ngate core_en tune0 tune1 tune2 tune3 tunei tuneq tune_dac

* ------------------------------------------------------------------------------
* Tank I
* ------------------------------------------------------------------------------

* As in model_tank.sp, and the other tank's tuning pair hangs its gates on ip
* and in, its drains on sources at its secondary's DC level
xxfmr    ip in vdd is1 is2 isc 0 xfmr
xcap     ip in 0 tank_cap
xtune    vdd vdd park_p park_n isc tunei acquire vdd 0 tune_pair
vpark_p  park_p isc 0
vpark_n  park_n isc 0
xother   in ip other_p other_n other_tap tuneq acquire vdd 0 tune_pair
vother_p other_p other_tap 0
vother_n other_n other_tap 0
xbuf     ip in lo_ip lo_in ngate vdd 0 sf_buffer
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load

cdrive_ip ip  0 {c_drive}
cdrive_in in  0 {c_drive}
csec_is1  is1 0 {c_sec}
csec_is2  is2 0 {c_sec}

itest in ip dc 0 ac 1

* ------------------------------------------------------------------------------
* gm pair held at one phase
* ------------------------------------------------------------------------------

xtail  ngate core_en taili tailq 0 tail_mirror
vtailq tailq 0 1.2
vgm_p  gm_p 0 {vdd + swing / 2}
vgm_n  gm_n 0 {vdd - swing / 2}
xgm    gm_p gm_n taili 0 gm_pair
bgm    gm_out 0 v = (i(vgm_p) - i(vgm_n)) / 2

vinput input 0 dc 0 ac 1
rinput input 0 1k

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point and impedance
* ------------------------------------------------------------------------------

* A failed operating point falls back to a transient one without an error,
* so the tank level and the tail are checked. Scalars are kept as variables,
* since every analysis starts a plot of its own.
set fstep = "$&frequency"
set amplitude = "$&amplitude"
set supply = "$&supply"
op
let tank_cm_v = (v(ip) + v(in)) / 2
let tail_ma   = -i(vtailq) * 1e3
let sane = (tank_cm_v gt $supply - 0.05) and (tail_ma gt 0.5) and (tail_ma lt 2)
echo "op_sane = $&sane"

ac lin 1 $fstep $fstep
let z = abs(v(ip) - v(in))
set tank_z_ohm = "$&z"
echo "tank_z_ohm = $tank_z_ohm"

* ------------------------------------------------------------------------------
* Noise across the tank
* ------------------------------------------------------------------------------

* Every generator but the gm pair's, as a current density across the tank
noise v(ip,in) itest lin 1 $fstep $fstep
let tank_total_a2 = (onoise_spectrum / $tank_z_ohm)^2
echo "tank_total_a2 = $&tank_total_a2"

* ------------------------------------------------------------------------------
* gm pair over a quarter period
* ------------------------------------------------------------------------------

* Phases at the middles of eight equal steps from 0 to 90 degrees, the rest
* of the period follows by symmetry
foreach step 0 1 2 3 4 5 6 7
  let phase = ($step + 0.5) * pi / 16
  let level_p = $supply + $amplitude * cos(phase) / 2
  let level_n = $supply - $amplitude * cos(phase) / 2
  alter vgm_p dc = $&level_p
  alter vgm_n dc = $&level_n
  echo "pair_phase{$step}_rad = $&phase"
  noise v(gm_out) vinput lin 1 $fstep $fstep
  let density = onoise_spectrum * onoise_spectrum
  echo "pair_phase{$step}_a2 = $&density"
end
.endc

.end
