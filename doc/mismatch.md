# Quadrature error over mismatch

## 1. Runs

The quadrature_error row of the specification holds the signed deviation from 90 degrees between the differential zero crossings, as the mean and three sigma over 30 mismatch samples at tt, codes 0 and 15, and CI runs it in signoff/enkwad.toml. `make mismatch-200` runs the same quad bench (benches/static_short.sp with benches/figures.py quad) over 200 samples with fixed seeds through signoff/mismatch/enkwad_mismatch.toml, outside CI, and holds both the 4 degree limit and the 2 degree stretch goal.

## 2. Results

The figures below come from `make mismatch-200` at commit d47cb7c, with the degeneration of every gate-line unit doubled and the tail mirror redrawn (doc/failures.md, entry 35), the gm pairs, tuning pairs and tail mirrors extracted from their layouts and the other leaves (bias_dist, tune_dac, sf_buffer and tank_cap) as schematics. signoff labels the run "schematic" for that reason, and ended SIGNOFF PASS. The 400 runs of the 58 ns deck took 1981 s of wall time on the 8 cores, partly shared with a `make device-voltages` run.

| Code | Mean (deg) | Sigma (deg) | Mean less three sigma (deg) | Mean plus three sigma (deg) | Limit | Stretch |
|---|---|---|---|---|---|---|
| 0 | 0.96 | 0.148 | 0.52 | 1.41 | met | met |
| 15 | 0.27 | 0.070 | 0.06 | 0.48 | met | met |

With the longer degeneration resistors the spread at code 0 fell from 0.252 to 0.148 degrees against the 10 nH core below, as the tail mirror's own I to Q mismatch fell from 1.00 to 0.59 % (tail_mismatch, doc/layout.md, Section 4).

### 2.1 On the 10 nH core

The figures below come from `make mismatch-200` at commit 8bc6c06, with the gm pairs, tuning pairs and tail mirrors extracted from their layouts and the other leaves (bias_dist, tune_dac, sf_buffer and tank_cap) as schematics. signoff labels the run "schematic" for that reason. The 400 runs took 3090 s of wall time on the 8 cores.

| Code | Mean (deg) | Sigma (deg) | Mean less three sigma (deg) | Mean plus three sigma (deg) | Limit | Stretch |
|---|---|---|---|---|---|---|
| 0 | 1.17 | 0.252 | 0.41 | 1.93 | met | met |
| 15 | 0.27 | 0.061 | 0.08 | 0.45 | met | met |

The worst figure is 1.93 degrees at code 0, within both the 4 degree limit and the 2 degree stretch goal, with no trim. The mean of 1.17 degrees at code 0 is systematic, and makes up most of the figure. Before the tail mirror's degeneration resistors were widened (doc/failures.md, entry 18), the 30-sample figure at code 0 was 3.90 degrees, set mostly by the I to Q tail mismatch.

## 3. Measurement window

The quad bench ran benches/static.sp for 80 ns and read 55 to 80 ns until commit e1ff5cc, and now runs benches/static_short.sp for 58 ns and reads 46 to 58 ns, to keep CI within its budget. The 200-sample figures above come from the long window. Since a shorter run follows the same path up to its end, both windows were read from the 60 waveforms of the CI run at commit 01c3448, as listed below. Single samples at code 0 move by up to 0.1 degree between the windows, because the phase still rings slowly at the weakest coupling, but the figures of the row agree to 0.01 degree.

| Code | Window | Mean (deg) | Sigma (deg) | Mean plus three sigma (deg) |
|---|---|---|---|---|
| 0 | 55 to 80 ns | 1.157 | 0.265 | 1.953 |
| 0 | 46 to 58 ns | 1.100 | 0.281 | 1.944 |
| 15 | 55 to 80 ns | 0.273 | 0.055 | 0.439 |
| 15 | 46 to 58 ns | 0.273 | 0.055 | 0.439 |
