bias line, tails and DAC of enkwad, currents and the noise of their ratio

* ==============================================================================
* model_dac.sp  tail and DAC currents and the relative noise of r
* ==============================================================================
* Each of codes 0, 5, 10 and 15 has its own bias chain, with a bias_dist
* feeding the tail mirror, a DAC and the buffer sinks on its gate line.
* Zero-volt sources sense each output on its way to a pair at its DC level. rel_C is ln(Itune) - ln(Icore) at code C, so its
* .noise at 1 MHz is the relative noise of r, in which the gate line's noise
* cancels. The noise of ln(Icore) and ln(Itune) alone gives their correlated
* part, the relative noise common to both currents. The 1 nA inside each
* logarithm keeps it defined while the operating point is sought.

.include $ROOT/benches/fixture.spice

.param code   = 0
.param c_gate = 100f

* ------------------------------------------------------------------------------
* Supplies and static enables
* ------------------------------------------------------------------------------

vsupply vdd        0 {vdd}
vref    ref_supply 0 {vdd}

vbias_en  bias_en  0 {vdd}
vbias_off bias_off 0 0
vcore_en  core_en  0 {vdd}
vacquire  acquire  0 0

* ------------------------------------------------------------------------------
* One bias chain per code
* ------------------------------------------------------------------------------
* Each code has its own reference, bias_dist, tails, DAC and buffer sinks, so
* that its gate line carries the macro's load. The line's capacitance sets
* the corner of the filter in bias_dist, and four DACs on one line would
* lower it.

.subckt chain vdd ref_supply bias_en bias_off core_en acquire sense_core sense_tune code=0
xref       ibias ref_supply 0 ref_sink
xbias      ibias bias_en bias_off core_en acquire ngate vdd 0 bias_dist
cgate_line ngate 0 {c_gate}

* tails into gm pairs
xtail       ngate core_en taili tailq 0 tail_mirror
vsense_core core_tail taili 0
xgm_i       vdd vdd core_tail 0 gm_pair
xgm_q       vdd vdd tailq 0 gm_pair

* DAC outputs into tuning pairs
vbit0  bit0 0 {vdd * (code % 2)}
vbit1  bit1 0 {vdd * (floor(code / 2) % 2)}
vbit2  bit2 0 {vdd * (floor(code / 4) % 2)}
vbit3  bit3 0 {vdd * (floor(code / 8) % 2)}
xdac   vdd 0 ngate core_en bit0 bit1 bit2 bit3 outi outq tune_dac
vsense pair_tail outi 0
xpairi vdd vdd tapi tapi tapi pair_tail acquire vdd 0 tune_pair
xpairq vdd vdd tapq tapq tapq outq acquire vdd 0 tune_pair

* buffer sinks on the same line
xbuf_i vdd vdd lo_ip lo_in ngate vdd 0 sf_buffer
xbuf_q vdd vdd lo_qp lo_qn ngate vdd 0 sf_buffer

bcore sense_core 0 v = i(vsense_core)
btune sense_tune 0 v = i(vsense)
.ends chain

xcode0  vdd ref_supply bias_en bias_off core_en acquire core0  sense0  chain code=0
xcode5  vdd ref_supply bias_en bias_off core_en acquire core5  sense5  chain code=5
xcode10 vdd ref_supply bias_en bias_off core_en acquire core10 sense10 chain code=10
xcode15 vdd ref_supply bias_en bias_off core_en acquire core15 sense15 chain code=15

blncore0 lncore0 0 v = ln(abs(v(core0)) + 1n)
blncore5 lncore5 0 v = ln(abs(v(core5)) + 1n)
blncore10 lncore10 0 v = ln(abs(v(core10)) + 1n)
blncore15 lncore15 0 v = ln(abs(v(core15)) + 1n)
blntune0  lntune0  0 v = ln(abs(v(sense0)) + 1n)
blntune5  lntune5  0 v = ln(abs(v(sense5)) + 1n)
blntune10 lntune10 0 v = ln(abs(v(sense10)) + 1n)
blntune15 lntune15 0 v = ln(abs(v(sense15)) + 1n)

brel0  rel0  0 v = ln(abs(v(sense0)) + 1n) - ln(abs(v(core0)) + 1n)
brel5  rel5  0 v = ln(abs(v(sense5)) + 1n) - ln(abs(v(core5)) + 1n)
brel10 rel10 0 v = ln(abs(v(sense10)) + 1n) - ln(abs(v(core10)) + 1n)
brel15 rel15 0 v = ln(abs(v(sense15)) + 1n) - ln(abs(v(core15)) + 1n)

* input of the .noise runs, apart from the circuit
vinput input 0 dc 0 ac 1
rinput input 0 1k

* ------------------------------------------------------------------------------
* Poly noise check
* ------------------------------------------------------------------------------

* A lone kit poly resistor, whose .noise current must equal sqrt(4kT/R)
xpoly  poly 0 0 sky130_fd_pr__res_high_po_2p85 L=6.66
ipoly  0 poly dc 1u ac 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* A failed operating point falls back to a transient one without an error,
* so every current is checked against its range. The ranges only catch such
* a false point, as in model_match.sp.
op
* The chains differ only in their code, so the core figures of chain 0
* stand for all four
let icore = v(core0)
let sane  = (icore gt 0.5m) and (icore lt 2m)
echo "icore_a = $&icore"
foreach code 0 5 10 15
  let itune = v(sense{$code})
  let sane  = sane and (itune gt 0.3m) and (itune lt 12m)
  echo "itune{$code}_a = $&itune"
end
let poly_ohm = v(poly) / 1u
echo "poly_ohm = $&poly_ohm"
echo "op_sane = $&sane"


* ------------------------------------------------------------------------------
* Relative noise of r at 1 MHz
* ------------------------------------------------------------------------------

foreach code 0 5 10 15
  noise v(rel{$code}) vinput lin 1 1meg 1meg
  let density = onoise_spectrum
  echo "r_noise{$code}_rthz = $&density"
end

* ------------------------------------------------------------------------------
* Relative noise of each current at 1 MHz
* ------------------------------------------------------------------------------

* The caller takes the correlated part, (S_tune + S_core - S_r) / 2
noise v(lncore0) vinput lin 1 1meg 1meg
let density = onoise_spectrum
echo "core_noise_rthz = $&density"
foreach code 0 5 10 15
  noise v(lntune{$code}) vinput lin 1 1meg 1meg
  let density = onoise_spectrum
  echo "tune_noise{$code}_rthz = $&density"
end

* The bench's caller compares this with sqrt(4kT/R) at the corner's temperature
noise v(poly) ipoly lin 1 1meg 1meg
let density = inoise_spectrum
echo "poly_noise_a_rthz = $&density"
.endc

.end
