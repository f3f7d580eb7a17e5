# enkwad

Enkwad is a 2.4 GHz quadrature LC oscillator hard macro on SKY130 for a Doppler motion sensor. Two transformer-coupled tanks run in quadrature without varactors. A 4-bit current DAC tunes the band through the transformer secondaries, and a clocked sequencer wakes the macro from power-down in under 200 ns.

```
 ibias ─► bias_dist ─► tail_mirror ─► gm_pair I ── tank I ─► sf_buffer I ─► lo_ip/lo_in
 enable, clk ─► wake_seq ─┤             gm_pair Q ── tank Q ─► sf_buffer Q ─► lo_qp/lo_qn
 code[3:0] ─────────────┴─► tune_dac ─► tune_pair I, Q ─► transformer secondaries
```

## 1. Results

The worst figure of every row of the specification is listed below, over the corners, codes and samples that the row holds, from the `signoff run` of .ci/run on a clean clone at commit ee3930f. The macro rows simulate the drawn gm pairs, tuning pairs and tail mirrors from their extracted layouts with the other leaves as schematics. The datasheet (doc/datasheet.md) gives the pins, ratings, operating conditions and electrical characteristics, every row with its corners and view (Section 6), the project's own rows, the longer runs, the curves and the open items.

| Row | Limit | Worst | Status |
|---|---|---|---|
| quadrature_typical, quadrature_corners | 86 to 94 deg | 90.32 deg | met |
| code0_frequency | at most 2.38 GHz | 2.371 GHz (ff_hot) | met |
| code15_frequency | at least 2.50 GHz | 2.508 GHz (ss_hot) | met |
| code_step | at most 30 MHz | 27.55 MHz | met |
| quadrature_error | -4 to 4 deg | 1.39 deg | met, and the 2 deg stretch goal |
| wake_time | at most 200 ns | 174.07 ns | met |
| ready_sequence, ready_frequency, ready_amplitude | 45 to 135 deg, 1 %, 10 % | 90.98 deg, 0.0026 %, 0.091 % | met |
| buffer_amplitude | at least 400 mV | 582.0 mV (ss_hot) | met |
| supply_current | at most 19 mA | 12.69 mA | met |
| powerdown_current | at most 5 uA | 0.476 uA (ff_hot, code 9) | met |
| model_frequency | at most 2 % | 1.44 % | met |
| phase_noise | at most -100 dBc/Hz | -101.98 dBc/Hz (model) | met, the -110 stretch goal not |
| sequencer_bench | 0 failures | 0 | met |
| sequencer_reset | 0 unknown outputs | 16, all with enable high at power-up | not met, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 0.970 ns, 0.132 ns | met |

Four planted faults of signoff/enkwad.toml were caught in that run, and signoff/enkwad.toml ended SIGNOFF OPEN on sequencer_reset alone, which stands in signoff/pending. Every other configuration ended SIGNOFF PASS. The band against code at the four corners is below (`make band-plot` on the circuits of commit d47cb7c, extracted).

![band](doc/plots/band.png)

## 2. Commands

The sign-off tool `signoff` is needed, as are ngspice, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenSTA and the OpenROAD flow scripts under $FLOW_HOME, and the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make run     # installs the Python packages, builds the cells, layouts and sequencer, runs the whole macro at tt
    make test    # the tests

`make run` wakes the macro at code 8 with its sequencer and prints the frequency (f_ghz), the lag of Q behind I (q_lag_deg), the buffer amplitudes (vout_i_mv, vout_q_mv) and the supply current (idd_ma). `.ci/run` builds from source, runs the tests, runs `signoff run` on every configuration directly in signoff/, prints the time of each simulation and then signoff/pending.

Further make targets are listed below. Every one but make layout, which `make all` includes, runs outside CI, most through the configurations in the subfolders of signoff/.

| Target | Run |
|---|---|
| make layout | the drawn leaves from their Magic scripts, into build/layout |
| make crossings | band and wake rows at five crossings of the corners |
| make mismatch-200 | quadrature error over 200 mismatch samples at tt |
| make device-voltages | peak device voltages during wake-up at ff_hot, ff_cold and ss_cold |
| make iref-sweep | band rows at 45, 50 and 55 uA of reference at tt, ff_hot and ss_hot, and the ibias pin at the four corners (doc/bias_dist.md, Section 7) |
| make mode-test, make mode-seeds | forced wrong-mode start and 20 noise seeds at tt |
| make band-plot, make layout-plot | the band plot and the pictures of the drawn leaves in doc/plots |
| make run-plots | the quadrature error, wake-up and model phase-noise plots in doc/plots, from the last `signoff run` of signoff/enkwad.toml |
| make seq-rtl, make seq-flow | the sequencer's Icarus testbench and reset test, and its OpenROAD flow, as the seq_rtl and seq_flow benches run them |
| make seq-cosim, make seq-glitch, make seq-leak | the sequencer's d_cosim timing, the glitch bench at ss_cold and ff_hot, and the routed sequencer's power-down current (doc/sequencer.md) |
| make wake-diagram, make wake-clock | the wake-up timing diagram at tt, and the wake rows at 36 MHz at four corners and at 50 MHz at tt (doc/sequencer.md, Sections 8 to 10) |

## 3. Runtime

The `.ci/run` of Section 1 ran on a clean clone of commit ee3930f on this machine's 8 cores, with an empty HOME, and took 1575 s of wall time, within the 30 minute budget, with every configuration ending SIGNOFF PASS or, for signoff/enkwad.toml, SIGNOFF OPEN on its pending row. signoff/enkwad.toml took 1058 s for its rows and 326 s for its four planted faults. The build runs the sequencer through the stock flow once (about 50 s), and the seq_flow bench and the latch hold fault each run it again. The simulation times of signoff/enkwad.toml are listed below, as scripts/run_times.py printed them. Runs of benches/sweep.py and benches/model.py record their CPU time, and the decks give the wall time of each single-threaded ngspice run under full load, an upper bound of its CPU time. The longest run is the glitch bench at ss_cold, 341 s of wall time under load; run alone beside three others it took 168 s of user CPU at ss_cold and 198 s at ff_hot (`signoff sim signoff/enkwad.toml glitch` at commit ee3930f). The longest run of the other benches is 103 s. The first CI run with the glitch bench, at commit 6e86ff8 while other simulations shared the machine, took 1828 s, over the budget, with twelve pulse widths and a later glitch (doc/failures.md, entry 38).

| Bench | Runs | Total (s) | Longest run (s) | Time |
|---|---|---|---|---|
| macro | 4 | 390 | 102 | wall |
| band | 8 | 432 | 58 | CPU |
| steps | 16 | 708 | 54 | CPU |
| quad | 60 | 2815 | 96 | wall |
| wake | 16 | 1436 | 103 | CPU |
| pdown | 1 | 11 | 11 | wall |
| glitch | 2 | 664 | 341 | wall |
| model | 118 | 2277 | 64 | CPU |

The band, steps, quad and model benches run at a 5 ps time step, the largest whose frequency agrees with a 5 ps run to 0.1 MHz (doc/failures.md, entry 10). The wake and macro benches read only times, lags, ratios and the supply current within one run, and run at 10 ps: on one wake run at ff_hot, code 0, late enable phase, 10 ps moved ready by 0.002 ns, the lag after ready by 0.002 degrees and the frequency error after ready from 0.0004 to 0.0007 %, on one 58 ns static run at ff_hot, code 15, the lag by 0.002 degrees, while the frequency fell by 0.15 %, and on the macro bench's run at tt from the CI run at commit c530d0b, rerun at 5 ps, the lag by 0.001 degrees and the supply current from 12.688 to 12.691 mA (scratch copies of the decks on the netlists of `signoff sim signoff/enkwad.toml wake --corner ff_hot` at commit 2abc078, drawn leaves extracted). Every transient deck sets `.options klu`: on that static run KLU gave the same frequency to 2e-13 and the same lag to 1e-9 degrees as the default solver, in 39.7 s of CPU against 50.8 s. The .noise decks keep the default solver, which .noise needs.

## 4. Documents

The following documents describe the design and its checks.

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet: design, pins, ratings, operating conditions, electrical characteristics, sign-off results, curves, wake-up, reference current, open items |
| doc/design_review.rst | findings of the design reviews and of the review of the first landing, with their fixes and the runs that cover them |
| doc/layout.md | the drawn leaves, their checks and the planted layout fault |
| doc/crossings.md | the rows at the crossings of the corners |
| doc/mismatch.md | the quadrature error over 200 mismatch samples |
| doc/device_voltages.md | peak device voltages against the kit's ratings |
| doc/failures.md | design failures met so far, with cause and fix |
| doc/transformer.md | the transformer model and its block bench |
| doc/tuning_pair.md | the tuning pair's lag network and the damping of the secondaries' common mode |
| doc/dac.md | the tuning DAC and its block bench |
| doc/sequencer.md | the wake-up sequencer, its cosimulation and routed kit-cell views, the glitch bench, its Icarus testbench and reset test, the timing diagram and clock range |
| doc/start_noise.md | the tank .noise that sizes the start-up noise of the transient benches |
| doc/modes.md | the forced-mode test and the count of wrong-mode starts over noise seeds |
| doc/model.md | the Python model, its block benches and its figures against the macro |
| doc/seq_flow.md | the sequencer through the stock OpenROAD flow, its constraints, slack, reset pulse width, DRC and LVS |
| doc/bias_dist.md | the bias distribution and its input compliance |
