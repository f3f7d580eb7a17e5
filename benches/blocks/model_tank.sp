tank I of enkwad with its loads, small signal at the operating point

* ==============================================================================
* model_tank.sp  tank admittance and secondary coupling for the model
* ==============================================================================
* The gm pair, the gates of the other tank's tuning pair and the drains of
* this tank's tuning pair are left out, since the pair bench measures them
* at their swing. A bare copy of the transformer pair gives the stray
* coupling of the primaries.

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/xfmr.spice
.include $ROOT/netlist/mixer_load.spice

.param code    = 8
.param c_drive = 40f
.param c_sec   = 25f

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

* ------------------------------------------------------------------------------
* Bias line and DAC
* ------------------------------------------------------------------------------

* The Q output sinks into a source at the level of a tuning-pair tail
xbias  ibias bias_en bias_off core_en acquire ngate vdd 0 bias_dist
xdac   vdd 0 ngate core_en tune0 tune1 tune2 tune3 tunei tuneq tune_dac
vtuneq tuneq 0 1.0

* ------------------------------------------------------------------------------
* Tank I
* ------------------------------------------------------------------------------

* The tuning pair on the secondary only returns the centre tap to vdd. Its
* drains sit on sources at the secondary's DC level, since the pair bench
* counts their current.
xxfmr    ip in vdd is1 is2 isc 0 xfmr
xcap     ip in 0 tank_cap
xtune    vdd vdd park_p park_n isc tunei acquire vdd 0 tune_pair
vpark_p  park_p isc 0
vpark_n  park_n isc 0
xbuf     ip in lo_ip lo_in ngate vdd 0 sf_buffer
xload_ip lo_ip 0 mixer_load
xload_in lo_in 0 mixer_load

* estimated routing of the core
cdrive_ip ip  0 {c_drive}
cdrive_in in  0 {c_drive}
csec_is1  is1 0 {c_sec}
csec_is2  is2 0 {c_sec}

* 1 A into ip and into is1, one at a time
iprimary  in  ip  dc 0 ac 1
isecond   is2 is1 dc 0 ac 0

* ------------------------------------------------------------------------------
* Bare winding
* ------------------------------------------------------------------------------

xbare  b1 b2 vdd bs1 bs2 bsc 0 xfmr cscale=1e-9
ibare  b2 b1 dc 0 ac 1
rbare1 b2  vdd 1g
rbare2 bs2 vdd 1g
rbare3 bsc vdd 1g

* the pair with its stray coupling, I primary driven, the rest open
xpair  e1 e2 vdd es1 es2 esc f1 f2 vdd fs1 fs2 fsc 0 xfmr_pair cscale=1e-9
ipair  e2 e1 dc 0 ac 1
rpair1 e2  vdd 1g
rpair2 es2 vdd 1g
rpair3 f2  vdd 1g
rpair4 fs2 vdd 1g
rpair5 esc vdd 1g
rpair6 fsc vdd 1g

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* A failed operating point falls back to a transient one without an error,
* so the tank and DAC levels are checked
op
let tank_cm_v = (v(ip) + v(in)) / 2
let itune_ma  = -i(vtuneq) * 1e3
let sane = (tank_cm_v gt vdd - 0.05) and (itune_ma gt 0.5) and (itune_ma lt 6)
echo "op_tank_cm_v = $&tank_cm_v"
echo "op_itune_ma = $&itune_ma"
echo "op_sane = $&sane"

* ------------------------------------------------------------------------------
* Primary driven
* ------------------------------------------------------------------------------

ac lin 41 1.9g 3.1g
let z_pp = v(ip) - v(in)
let z_sp = v(is1) - v(is2)
let z_w  = v(b1) - v(b2)
let z_qi = v(f1) - v(f2)
let z_ii = v(e1) - v(e2)

* ------------------------------------------------------------------------------
* Secondary driven
* ------------------------------------------------------------------------------

alter @iprimary[acmag] = 0
alter @isecond[acmag] = 1
ac lin 41 1.9g 3.1g
let z_ps = v(ip) - v(in)
let z_ss = v(is1) - v(is2)

* ------------------------------------------------------------------------------
* Table
* ------------------------------------------------------------------------------

let zpp_re   = real(ac1.z_pp)
let zpp_im   = imag(ac1.z_pp)
let zsp_re   = real(ac1.z_sp)
let zsp_im   = imag(ac1.z_sp)
let zw_re    = real(ac1.z_w)
let zw_im    = imag(ac1.z_w)
let zps_re   = real(z_ps)
let zps_im   = imag(z_ps)
let zss_re   = real(z_ss)
let zss_im   = imag(z_ss)
let zqi_im   = imag(ac1.z_qi)
let zii_im   = imag(ac1.z_ii)
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata tank.txt zpp_re zpp_im zsp_re zsp_im zw_re zw_im zps_re zps_im zss_re zss_im zqi_im zii_im
.endc

.end
