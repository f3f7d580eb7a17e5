# enkwad

Enkwad is a 2.4 GHz quadrature LC oscillator hard macro on SKY130 for a Doppler motion sensor. Two transformer-coupled tanks run in quadrature without varactors. A 4-bit current DAC tunes the band through the transformer secondaries, and a clocked sequencer wakes the macro from power-down in under 200 ns.

```
 ibias ─► bias_dist ─► tail_mirror ─► gm_pair I ── tank I ─► sf_buffer I ─► lo_ip/lo_in
 enable, clk ─► wake_seq ─┤             gm_pair Q ── tank Q ─► sf_buffer Q ─► lo_qp/lo_qn
 code[3:0] ─────────────┴─► tune_dac ─► tune_pair I, Q ─► transformer secondaries
```

## 1. Results

The table below gives every row of the specification and the project's own rows (signoff/enkwad_checks.toml) with the worst figure over the corners, codes and samples that the row holds. Every figure comes from the schematic netlists of the leaf cells with estimated wire loads, measured by the `signoff run` of .ci/run on a clean clone at commit 2bb5002 (build/signoff/enkwad and build/signoff/enkwad_checks). No leaf is drawn yet, so no figure is extracted. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| quadrature_typical | 86 to 94 deg | 90.37 deg | tt, code 8 | met |
| quadrature_corners | 86 to 94 deg | 90.37 to 90.39 deg | four corners, code 8 | met |
| code0_frequency | at most 2.38 GHz | 2.450 GHz | ff_hot (tt 2.376, ss_cold 2.301, ss_hot 2.299) | not met, pending |
| code15_frequency | at least 2.50 GHz | 2.534 GHz | ss_hot (tt 2.658, ss_cold 2.571, ff_hot 2.742) | met |
| code_step | at most 30 MHz | 22.09 MHz | tt, code 0 to 1 | met |
| quadrature_error | -4 to 4 deg, mean and three sigma | 3.90 deg | tt, code 0, 30 samples (code 15: 0.77) | met |
| quadrature_error_stretch | -2 to 2 deg | 3.90 deg | tt, code 0, 30 samples | stretch goal missed |
| wake_time | at most 200 ns | 174.06 ns | four corners, codes 0 and 15, enable 1 ns after a clock edge | met |
| ready_sequence | 45 to 135 deg | 90.27 to 91.22 deg | four corners, codes 0 and 15 | met |
| ready_frequency | at most 1 % | 0.0001 % | tt, code 15 | met |
| ready_amplitude | at most 10 % | 0.002 % | tt, code 0 | met |
| buffer_amplitude | at least 400 mV | 505.5 mV | ss_cold | met |
| supply_current | at most 19 mA | 11.26 mA | tt, code 8 | met |
| powerdown_current | at most 5 uA | 0.458 uA | ff_hot | met |
| model_frequency | at most 2 % | none | | model not built, pending |
| phase_noise | at most -100 dBc/Hz | none | | model not built, pending |
| phase_noise_stretch | at most -110 dBc/Hz | none | | model not built |
| sequencer_bench | 0 failures | none | | not built, pending |
| sequencer_reset | 0 unknown outputs | none | | not built, pending |
| flow_violations | 0 | none | | not built, pending |
| flow_setup_slack | at least 0 ns | none | | not built, pending |
| flow_hold_slack | at least 0 ns | none | | not built, pending |
| single_tone (own) | at least 30 dB below the carrier | 58.7 dB | tt, codes 0 and 15 at four corners | met |
| forced_mode (own) | 0 wrong-mode starts | 0 | four corners, codes 0 and 15 | met |

## 2. Commands

The sign-off tool `signoff` is needed, as are ngspice, xschem, Icarus Verilog and Yosys, and the SKY130 kit under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

    make run     # installs the Python packages, builds the cells and the sequencer, runs the whole macro at tt
    make test    # the tests

`make run` wakes the macro at code 8 with its sequencer and prints the frequency (f_ghz), the lag of Q behind I (q_lag_deg), the buffer amplitudes (vout_i_mv, vout_q_mv) and the supply current (idd_ma). `.ci/run` builds from source, runs the tests, runs `signoff run` on every configuration in signoff/, prints the time of each simulation and then signoff/pending.

## 3. Runtime

The `.ci/run` above took 1141 s of wall time on this machine's 8 cores, within the 30 minute budget, while a `make mode-seeds` of three ngspice runs shared the machine. Its simulation times are listed below, as scripts/run_times.py printed them. Runs of benches/sweep.py record their CPU time, and the decks give the wall time of each single-threaded ngspice run under that load, an upper bound of its CPU time. No single simulation takes more than 5 minutes of CPU.

| Bench | Runs | Total (s) | Longest run (s) | Time |
|---|---|---|---|---|
| macro | 4 | 628 | 163 | wall |
| band | 8 | 380 | 49 | CPU |
| steps | 16 | 746 | 53 | CPU |
| quad | 60 | 3596 | 85 | wall |
| wake | 16 | 2199 | 146 | CPU |
| pdown | 1 | 7 | 7 | wall |
| tone (own) | 8 | 436 | 57 | CPU |
| forced (own) | 8 | 418 | 56 | CPU |

The planted tuning-polarity fault reruns the macro at tt (109 s). Every oscillator bench runs at a 5 ps time step, the largest whose frequency agrees with a 5 ps run to 0.1 MHz (doc/failures.md, entry 10).

## 4. Documents

The following documents describe the design and its checks.

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design reviews and of the review of the first landing, with their fixes and the runs that cover them |
| doc/failures.md | design failures met so far, with cause and fix |
| doc/transformer.md | the transformer model and its block bench |
| doc/tuning_pair.md | the tuning pair's lag network and the damping of the secondaries' common mode |
| doc/dac.md | the tuning DAC and its block bench |
| doc/sequencer.md | the wake-up sequencer, its cosimulation and kit-cell views |
| doc/start_noise.md | the tank .noise that sizes the start-up noise of the transient benches |
| doc/modes.md | the forced-mode test and the count of wrong-mode starts over noise seeds |
