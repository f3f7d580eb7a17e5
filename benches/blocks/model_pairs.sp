gm pair and tuning pairs of enkwad driven at one tank swing

* ==============================================================================
* model_pairs.sp  fundamentals and lags of the pairs at one swing
* ==============================================================================
* The tank nodes are ideal sources at vdd with a differential cosine of
* amplitude swing. The gm pair takes its tail from tail_mirror, and each tuning
* pair from a DAC of its own at codes 0, 5, 10 and 15.

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/xfmr.spice

.param code  = 0
.param swing = 1.0
.param freq  = 2.4g
.param c_sec = 25f
.csparam frequency = {freq}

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

xbias ibias bias_en bias_off core_en acquire ngate vdd 0 bias_dist
xtail ngate core_en taili tailq 0 tail_mirror
vtailq tailq 0 1.2

* ------------------------------------------------------------------------------
* gm pair
* ------------------------------------------------------------------------------

vgm_p gm_p 0 sin({vdd} {swing / 2} {freq} 0 0 90)
vgm_n gm_n 0 sin({vdd} {-swing / 2} {freq} 0 0 90)
xgm   gm_p gm_n taili 0 gm_pair

* ------------------------------------------------------------------------------
* Tuning pairs
* ------------------------------------------------------------------------------

* The drains feed the secondary of a transformer whose primary is held at the
* pair's own tank, 90 degrees ahead of the drive, so that they see the
* secondary's swing. The meters read the current the pair delivers.
.subckt steered vdd acquire ngate core_en swing=1 freq=2.4g code=0 c_sec=25f
vdrive_p drive_p 0 sin({vdd} {swing / 2} {freq} 0 0 90)
vdrive_n drive_n 0 sin({vdd} {-swing / 2} {freq} 0 0 90)
vown_p   own_p   0 sin({vdd} {swing / 2} {freq} 0 0 180)
vown_n   own_n   0 sin({vdd} {-swing / 2} {freq} 0 0 180)
xxfmr    own_p own_n vdd s1 s2 tap 0 xfmr
csec_s1  s1 0 {c_sec}
csec_s2  s2 0 {c_sec}
vdrain_p s1 sp 0
vdrain_n s2 sn 0
xpair    drive_p drive_n sp sn tap tail acquire vdd 0 tune_pair
xdac     vdd 0 ngate core_en bit0 bit1 bit2 bit3 tail spare tune_dac
vspare   spare 0 1.2
vbit0    bit0 0 {vdd * (code % 2)}
vbit1    bit1 0 {vdd * (floor(code / 2) % 2)}
vbit2    bit2 0 {vdd * (floor(code / 4) % 2)}
vbit3    bit3 0 {vdd * (floor(code / 8) % 2)}
.ends steered

xcode0  vdd acquire ngate core_en steered swing={swing} freq={freq} code=0 c_sec={c_sec}
xcode5  vdd acquire ngate core_en steered swing={swing} freq={freq} code=5 c_sec={c_sec}
xcode10 vdd acquire ngate core_en steered swing={swing} freq={freq} code=10 c_sec={c_sec}
xcode15 vdd acquire ngate core_en steered swing={swing} freq={freq} code=15 c_sec={c_sec}

* KLU solves the same matrices as the default solver in about three quarters
* of the time, with the same waveforms (README, Section 3). .noise
* needs the default solver, so only transient decks set it.
.options klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transient, five periods after three
* ------------------------------------------------------------------------------

save vgm_p#branch vgm_n#branch gm_p gm_n
+    v.xcode0.vdrive_p#branch v.xcode0.vdrive_n#branch v.xcode0.vdrain_p#branch v.xcode0.vdrain_n#branch
+    v.xcode5.vdrive_p#branch v.xcode5.vdrive_n#branch v.xcode5.vdrain_p#branch v.xcode5.vdrain_n#branch
+    v.xcode10.vdrive_p#branch v.xcode10.vdrive_n#branch v.xcode10.vdrain_p#branch v.xcode10.vdrain_n#branch
+    v.xcode15.vdrive_p#branch v.xcode15.vdrive_n#branch v.xcode15.vdrain_p#branch v.xcode15.vdrain_n#branch
let period = 1 / frequency
let t_stop = 8 * period
let t_step = period / 100
tran $&t_step $&t_stop 0 $&t_step
let t_start = 3 * period
let omega   = 2 * pi * frequency

* ------------------------------------------------------------------------------
* Fundamentals
* ------------------------------------------------------------------------------

* Each signal's phasor is 2/T times its integrals against cos and -sin over
* whole periods, printed as re and im. Currents are those the sources deliver.
let drive     = v(gm_p) - v(gm_n)
let gm        = (vgm_n#branch - vgm_p#branch) / 2
let pair0     = (v.xcode0.vdrain_n#branch - v.xcode0.vdrain_p#branch) / 2
let pair5     = (v.xcode5.vdrain_n#branch - v.xcode5.vdrain_p#branch) / 2
let pair10    = (v.xcode10.vdrain_n#branch - v.xcode10.vdrain_p#branch) / 2
let pair15    = (v.xcode15.vdrain_n#branch - v.xcode15.vdrain_p#branch) / 2
let gate0     = (v.xcode0.vdrive_n#branch - v.xcode0.vdrive_p#branch) / 2
let gate5     = (v.xcode5.vdrive_n#branch - v.xcode5.vdrive_p#branch) / 2
let gate10    = (v.xcode10.vdrive_n#branch - v.xcode10.vdrive_p#branch) / 2
let gate15    = (v.xcode15.vdrive_n#branch - v.xcode15.vdrive_p#branch) / 2
let dc0       = (v.xcode0.vdrain_n#branch + v.xcode0.vdrain_p#branch)
let dc15      = (v.xcode15.vdrain_n#branch + v.xcode15.vdrain_p#branch)
let span      = 5 * period
foreach signal drive gm pair0 pair5 pair10 pair15 gate0 gate5 gate10 gate15
  let weighted = {$signal} * cos(omega * time)
  meas tran in_phase integ weighted from=$&t_start to=$&t_stop
  let weighted = -{$signal} * sin(omega * time)
  meas tran quadrature integ weighted from=$&t_start to=$&t_stop
  let re = 2 * in_phase / span
  let im = 2 * quadrature / span
  echo "{$signal}_re = $&re"
  echo "{$signal}_im = $&im"
end
meas tran mean0 avg dc0 from=$&t_start to=$&t_stop
meas tran mean15 avg dc15 from=$&t_start to=$&t_stop
echo "itune0_dc = $&mean0"
echo "itune15_dc = $&mean15"
.endc

.end
