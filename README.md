# enkwad

Enkwad is a 2.4 GHz quadrature LC oscillator hard macro on SKY130 for a Doppler motion sensor. Two transformer-coupled tanks run in quadrature without varactors. A 4-bit current DAC tunes the band through the transformer secondaries, and a clocked sequencer wakes the macro from power-down in under 200 ns.

```
 ibias ─► bias_dist ─► tail_mirror ─► gm_pair I ── tank I ─► sf_buffer I ─► lo_ip/lo_in
 enable, clk ─► wake_seq ─┤             gm_pair Q ── tank Q ─► sf_buffer Q ─► lo_qp/lo_qn
 code[3:0] ─────────────┴─► tune_dac ─► tune_pair I, Q ─► transformer secondaries
```

## 1. Results

The table below gives every row of the specification and the project's own rows with the worst figure over the corners, codes and samples that the row holds. Every figure comes from the `signoff run` of .ci/run on a clean clone at commit 01c3448 (build/signoff/NAME for each configuration). The gm pairs, tuning pairs and tail mirrors are drawn, and every macro row simulates their extracted netlists (capacitance only) with the other leaves (bias_dist, tune_dac, sf_buffer and tank_cap) as schematics and the routing between the leaves estimated. The View column says "extracted" for such a figure (signoff prints it as "schematic", since four leaves are not drawn) and "drawn leaf" for a row on one extracted leaf alone. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Figure | Where | View | Status |
|---|---|---|---|---|---|
| quadrature_typical | 86 to 94 deg | 90.34 deg | tt, code 8 | extracted | met |
| quadrature_corners | 86 to 94 deg | 90.34 to 90.37 deg | four corners, code 8 | extracted | met |
| code0_frequency | at most 2.38 GHz | 2.399 GHz | ff_hot (tt 2.330, ss_cold 2.259, ss_hot 2.254) | extracted | not met, pending |
| code15_frequency | at least 2.50 GHz | 2.510 GHz | ss_hot (tt 2.638, ss_cold 2.555, ff_hot 2.718) | extracted | met |
| code_step | at most 30 MHz | 25.13 MHz | tt, code 0 to 1 | extracted | met |
| quadrature_error | -4 to 4 deg, mean and three sigma | 1.95 deg | tt, code 0, 30 samples (code 15: 0.44) | extracted | met |
| quadrature_error_stretch | -2 to 2 deg | 1.95 deg | tt, code 0, 30 samples | extracted | stretch goal met |
| wake_time | at most 200 ns | 174.06 ns | four corners, codes 0 and 15, enable 1 ns after a clock edge | extracted | met |
| ready_sequence | 45 to 135 deg | 90.25 to 91.22 deg | four corners, codes 0 and 15 | extracted | met |
| ready_frequency | at most 1 % | 0 % | four corners, codes 0 and 15 | extracted | met |
| ready_amplitude | at most 10 % | 0.002 % | ss_hot, code 0 | extracted | met |
| buffer_amplitude | at least 400 mV | 493.2 mV | ss_cold | extracted | met |
| supply_current | at most 19 mA | 11.98 mA | tt, code 8 | extracted | met |
| powerdown_current | at most 5 uA | 0.458 uA | ff_hot | extracted | met |
| model_frequency | at most 2 % | 1.052 % | ss_cold, code 15 (tt 0.778, ss_hot 0.497, ff_hot 0.415), codes 0, 5, 10, 15 | model against extracted | met (model bench at commit a4db0a8, doc/model.md) |
| phase_noise | at most -100 dBc/Hz | -100.8 dBc/Hz | ff_hot, code 15 (tt -102.2, ss_cold -102.4, ss_hot -103.4) | model, from transistor .noise | met (model bench at commit a4db0a8) |
| phase_noise_stretch | at most -110 dBc/Hz | -100.8 dBc/Hz | ff_hot, code 15 | model, from transistor .noise | stretch goal not met |
| sequencer_bench | 0 failures | none | | | not built, pending |
| sequencer_reset | 0 unknown outputs | none | | | not built, pending |
| flow_violations | 0 | none | | | not built, pending |
| flow_setup_slack | at least 0 ns | none | | | not built, pending |
| flow_hold_slack | at least 0 ns | none | | | not built, pending |
| single_tone (own) | at least 30 dB below the carrier | 58.7 dB | ss_cold, codes 0 and 15 at four corners | extracted | met |
| single_tone_crossing (own) | at least 30 dB below the carrier | 60.7 dB | ss_cold_rclow, codes 0 and 15 | extracted | met |
| forced_mode (own) | 0 wrong-mode starts | 0 | four corners and ss_cold_rclow, codes 0 and 15 | extracted | met |
| startup_gm (own, gm_pair) | at least 4.87 mS | 4.987 mS | ff_hot | drawn leaf | met |
| steered_fundamental (own, tune_pair) | at least 1.18 | 1.270 | ff_hot | drawn leaf | met |
| tail_mismatch (own, tail_mirror) | -2.3 to 2.3 %, mean and three sigma | 1.007 % | tt, 30 samples | drawn leaf | met |

DRC (the kit's KLayout deck and Magic's full rules), netgen LVS and extraction pass for the three drawn leaves, and both planted faults (tuning polarity on code15_frequency, a dummy gate on p in gm_pair's LVS) are caught. A third fault, the DAC's floor units without their degeneration (tests/faults/dac_floor_degeneration.patch), is aimed at phase_noise. Its planted copy failed phase_noise at tt, ss_cold and ff_hot (-96.83 dBc/Hz at tt) in `signoff run signoff/enkwad.toml --only faults`, which was stopped during its clean baseline before it printed the faults verdict (doc/model.md). Outside CI, `make mismatch-200` gives 1.93 degrees at code 0 over 200 samples (doc/mismatch.md), `make crossings` holds every row but code 0 at the five crossings (doc/crossings.md), `make device-voltages` reports the peak device voltages (doc/device_voltages.md), and `make mode-seeds` gives 0 wrong-mode starts of 60 (doc/modes.md). The band against code at the four corners is below (`make band-plot` at commit 8bc6c06, extracted).

![band](doc/plots/band.png)

## 2. Commands

The sign-off tool `signoff` is needed, as are ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen and KLayout, and the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make run     # installs the Python packages, builds the cells, layouts and sequencer, runs the whole macro at tt
    make test    # the tests

`make run` wakes the macro at code 8 with its sequencer and prints the frequency (f_ghz), the lag of Q behind I (q_lag_deg), the buffer amplitudes (vout_i_mv, vout_q_mv) and the supply current (idd_ma). `.ci/run` builds from source, runs the tests, runs `signoff run` on every configuration directly in signoff/, prints the time of each simulation and then signoff/pending.

Further make targets are listed below. Every one but make layout, which `make all` includes, runs outside CI, through the configurations in the subfolders of signoff/.

| Target | Run |
|---|---|
| make layout | the drawn leaves from their Magic scripts, into build/layout |
| make crossings | band and wake rows at five crossings of the corners |
| make mismatch-200 | quadrature error over 200 mismatch samples at tt |
| make device-voltages | peak device voltages during wake-up at ff_hot, ff_cold and ss_cold |
| make mode-test, make mode-seeds | forced wrong-mode start and 20 noise seeds at tt |
| make band-plot, make layout-plot | the band plot and the pictures of the drawn leaves in doc/plots |

## 3. Runtime

The `.ci/run` above took 1532 s of wall time on this machine's 8 cores, within the 30 minute budget. A run of the commit before, with the same circuits, took 1851 s during a slower spell of the machine, and its single-tone runs and macro-length fault run were then folded into the band bench. Its simulation times are listed below, as scripts/run_times.py printed them. Runs of benches/sweep.py record their CPU time, and the decks give the wall time of each single-threaded ngspice run under full load, an upper bound of its CPU time. No single simulation takes more than 5 minutes of CPU.

| Bench | Runs | Total (s) | Longest run (s) | Time |
|---|---|---|---|---|
| macro | 4 | 1038 | 282 | wall |
| band | 8 | 583 | 81 | CPU |
| steps | 16 | 1208 | 85 | CPU |
| quad | 60 | 4738 | 119 | wall |
| wake | 16 | 3640 | 243 | CPU |
| pdown | 1 | 4 | 4 | wall |
| model (not in the run above) | 4 corners, 18 runs each | 1274 | 47 | CPU |
| tone (own, ss_cold_rclow) | 2 | 148 | 75 | CPU |
| forced (own) | 10 | 774 | 82 | CPU |
| gm_pair_gm, tail_match, tune_fund (drawn leaves) | 36 | 13 | 1 | wall |

The planted tuning-polarity fault reruns the band at the four corners (72 s), and the gm pair's layout fault reruns its LVS (2 s). Every oscillator bench runs at a 5 ps time step, the largest whose frequency agrees with a 5 ps run to 0.1 MHz (doc/failures.md, entry 10).

## 4. Documents

The following documents describe the design and its checks.

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design reviews and of the review of the first landing, with their fixes and the runs that cover them |
| doc/layout.md | the drawn leaves, their checks and the planted layout fault |
| doc/crossings.md | the rows at the crossings of the corners |
| doc/mismatch.md | the quadrature error over 200 mismatch samples |
| doc/device_voltages.md | peak device voltages against the kit's ratings |
| doc/failures.md | design failures met so far, with cause and fix |
| doc/transformer.md | the transformer model and its block bench |
| doc/tuning_pair.md | the tuning pair's lag network and the damping of the secondaries' common mode |
| doc/dac.md | the tuning DAC and its block bench |
| doc/sequencer.md | the wake-up sequencer, its cosimulation and kit-cell views |
| doc/start_noise.md | the tank .noise that sizes the start-up noise of the transient benches |
| doc/modes.md | the forced-mode test and the count of wrong-mode starts over noise seeds |
| doc/model.md | the Python model, its block benches and its figures against the macro |
