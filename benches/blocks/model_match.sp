tail, DAC and tank capacitor of enkwad, I to Q mismatch of one sample

* ==============================================================================
* model_match.sp  I to Q mismatch of the currents and tank capacitors
* ==============================================================================
* Each run is one mismatch sample, drawn by the seed of its header, which the
* caller writes with the kit's mismatch switched on. The tails and a DAC at
* codes 0 and 15 run into their pairs on one bias_dist gate line, as in
* model_dac.sp, and both tank capacitors are driven at 2.4 GHz.

.include $ROOT/benches/fixture.spice

.param code   = 0
.param c_gate = 100f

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

xbias      ibias bias_en bias_off core_en acquire ngate vdd 0 bias_dist
cgate_line ngate 0 {c_gate}

* ------------------------------------------------------------------------------
* Tails into gm pairs
* ------------------------------------------------------------------------------

xtail    ngate core_en taili tailq 0 tail_mirror
vsense_i core_i taili 0
vsense_q core_q tailq 0
xgm_i    vdd vdd core_i 0 gm_pair
xgm_q    vdd vdd core_q 0 gm_pair

* ------------------------------------------------------------------------------
* DAC outputs into tuning pairs
* ------------------------------------------------------------------------------

.subckt match_load vdd ngate core_en acquire sense_i sense_q code=0
vbit0    bit0 0 {vdd * (code % 2)}
vbit1    bit1 0 {vdd * (floor(code / 2) % 2)}
vbit2    bit2 0 {vdd * (floor(code / 4) % 2)}
vbit3    bit3 0 {vdd * (floor(code / 8) % 2)}
xdac     vdd 0 ngate core_en bit0 bit1 bit2 bit3 outi outq tune_dac
vsense_i tail_i outi 0
vsense_q tail_q outq 0
xpairi   vdd vdd tapi tapi tapi tail_i acquire vdd 0 tune_pair
xpairq   vdd vdd tapq tapq tapq tail_q acquire vdd 0 tune_pair
bsense_i sense_i 0 v = i(vsense_i)
bsense_q sense_q 0 v = i(vsense_q)
.ends match_load

xcode0  vdd ngate core_en acquire tune0_i tune0_q   match_load code=0
xcode15 vdd ngate core_en acquire tune15_i tune15_q match_load code=15

* ------------------------------------------------------------------------------
* Tank capacitors
* ------------------------------------------------------------------------------

vcap_i cap_ip 0 dc 0 ac 1
vcap_q cap_qp 0 dc 0 ac 1
xcap_i cap_ip 0 0 tank_cap
xcap_q cap_qp 0 0 tank_cap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

* A failed operating point falls back to a transient one without an error,
* so every current is checked against its range. The ranges only catch such
* a false point: the tuning current's bound of 12 mA is about three times
* its 4.3 mA at code 15, above the 8 mA that a DAC whose floor units lost
* their degeneration sinks on a valid point.
op
let core_i = i(vsense_i)
let core_q = i(vsense_q)
let sane   = (core_i gt 0.5m) and (core_i lt 2m) and (core_q gt 0.5m) and (core_q lt 2m)
echo "core_i_a = $&core_i"
echo "core_q_a = $&core_q"
foreach code 0 15
  let tune_i = v(tune{$code}_i)
  let tune_q = v(tune{$code}_q)
  let sane   = sane and (tune_i gt 0.3m) and (tune_i lt 12m) and (tune_q gt 0.3m) and (tune_q lt 12m)
  echo "tune{$code}_i_a = $&tune_i"
  echo "tune{$code}_q_a = $&tune_q"
end
echo "op_sane = $&sane"

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

ac lin 1 2.4g 2.4g
let cap_i = -imag(i(vcap_i)) / (2 * pi * 2.4g)
let cap_q = -imag(i(vcap_q)) / (2 * pi * 2.4g)
echo "cap_i_f = $&cap_i"
echo "cap_q_f = $&cap_q"
.endc

.end
