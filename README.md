# enkwad

Enkwad is a 2.4 GHz quadrature LC oscillator hard macro on SKY130 for a Doppler motion sensor. Two transformer-coupled tanks run in quadrature without varactors. A 4-bit current DAC tunes the band through the transformer secondaries, and a clocked sequencer wakes the macro from power-down.

```
 ibias ─► bias_dist ─► tail_mirror ─► gm_pair I ── tank I ─► sf_buffer I ─► lo_ip/lo_in
 enable, clk ─► wake_seq ─┤             gm_pair Q ── tank Q ─► sf_buffer Q ─► lo_qp/lo_qn
 code[3:0] ─────────────┴─► tune_dac ─► tune_pair I, Q ─► transformer secondaries
```

## 1. Status

The leaf cells, the core netlist, the transformer model, the sequencer and the benches are built. No locked row has a figure yet; each is listed with its reason in signoff/pending, which CI prints. A static-enable run of the core at code 8 (tt, schematic, scratch deck) oscillated at 2.586 GHz with Q lagging I by 90.2 degrees and drew 10.9 mA.

## 2. Commands

The sign-off tool `signoff` is needed. Only a run whose last line is SIGNOFF PASS is signed off.

    signoff sim signoff/enkwad.toml macro --corner tt    # the whole macro at typical
    make test                                           # the tests

`.ci/run` builds from source, runs the tests and `signoff run` on every configuration, and prints signoff/pending. Its wall time and the CPU time of each bench are not yet recorded.
