# Quadrature mode selection

## 1. Design

The two tanks can oscillate in two quadrature modes. In the intended mode Q lags I, the tuning pairs lower the effective inductance, and the frequency rises with the tuning code. In the other mode Q leads I and the frequency is lower. At low codes both modes are stable once running, so the mode is chosen while the oscillation builds up.

The choice is made during acquire, the first clock cycle of core_en (25 ns). The sequencer forces the DAC to code 15, and a switch in each tuning pair bridges the lower plates of its lag capacitors, which raises the lag of the coupling from about 7 to about 12 degrees on the drawn tuning pairs at tt (doc/tuning_pair.md). Only the intended mode grows in that state. The code then takes the value on the pins, and the running lag is left to the series gate resistors and the pairs' gates (doc/failures.md, sections 2 and 3).

## 2. Benches

Both checks run benches/static.sp through benches/sweep.py in its `mode` kind, one ngspice run a code. Each run is an 80 ns start from seeded noise of 15.7 pA/rtHz across each tank (scripts/start_noise.py), with static enables from the wake_drive fixture. Core_en and acquire rise at 15 ns, acquire falls at 40 ns and the meter (enkwad/measure.py) reads the differential buffer outputs from 55 to 80 ns. A start counts as a wrong-mode start when the measured lag of Q behind I is negative.

The forced start adds the force_mode drive of benches/fixture.spice. Its amplitude is MODES_FORCE in mk/modes.mk, and the other settings are the subcircuit's defaults. All are listed below.

| Setting | Value |
|---|---|
| Shape | sine currents into both tanks, Q leading I by 90 degrees |
| Amplitude | 1.5 mA peak into each tank |
| Frequency | 2.0 GHz |
| On | 15 ns to 25 ns, from the rise of core_en and acquire |
| Time left in acquire after the drive | 15 ns |

## 3. Choice of the drive

The drive is only a test if it really puts the tanks in the wrong mode. It was chosen with the earlier gate network of the tuning pairs, whose pfet shunts sat on the tank nodes, before the network of doc/tuning_pair.md, and the control runs and trials of this section were not repeated with the present one. It was checked in scratch control runs, in which a copy of the fixture holds acquire low and applies the code when core_en rises. The macro then starts without mode selection, and the wrong mode, once established, must survive the end of the drive. The control runs are given below (schematic, tt, seeds 1 and 2, meter window at the end of each run).

| Code | Drive | Length | Window | Lag (deg) | Frequency (GHz) | Swing I / Q (mV peak) |
|---|---|---|---|---|---|---|
| 0 | none | 80 ns | 55 to 80 ns | 91.17 | 2.3592 | 671 / 662 |
| 0 | Section 2 | 80 ns | 55 to 80 ns | -88.97 | 2.1810 | 841 / 839 |
| 0 | Section 2 | 200 ns | 175 to 200 ns | -88.97 | 2.1810 | 841 / 839 |
| 8 | Section 2 | 80 ns | 55 to 80 ns | -89.68 | 1.9409 | 526 / 527 |
| 15 | Section 2 | 80 ns | 55 to 80 ns | 90.27 | 2.6266 | 828 / 827 |

Without the drive the macro starts in the intended mode. With the drive it stays in the wrong mode at 2.181 GHz for 175 ns after the drive ends, so the wrong mode is stable at code 0 without acquire and the drive establishes it. The wrong mode also holds at code 8 without acquire. At code 15 it died out by 34 ns.

During acquire the wrong mode runs well below its 2.181 GHz at code 0, and a drive there holds it poorly. The frequency and amplitude were therefore chosen in scratch runs of the mode-test deck at code 0 with acquire in place. The state of the tanks in the last whole cycle of the drive, near 24.3 ns, is given below for each trial.

| Amplitude (mA) | Drive (GHz) | Lag (deg) | Tanks (GHz) | Swing I (mV peak) | At the end of the drive |
|---|---|---|---|---|---|
| 0.7 | 1.95 | -89.6 | 1.955 | 904 | Q leading, locked |
| 0.7 | 2.00 | -87.1 | 1.991 | 418 | Q leading, fading |
| 0.7 | 2.05 | unsteady | unsteady | | intended mode from 22 ns |
| 1.0 | 1.90 | -89.6 | 1.901 | 954 | Q leading, locked |
| 1.0 | 2.00 | -89.6 | 2.000 | 1197 | Q leading, locked |
| 1.0 | 2.05 | -89.5 | 2.052 | 1256 | Q leading, locked |
| 1.0 | 2.10 | -89.6 | 2.082 | 874 | Q leading, fading |
| 1.0 | 2.18 | unsteady | unsteady | | intended mode from 23 ns |
| 1.5 | 2.00 | -89.6 | 1.999 | 1356 | Q leading, locked |
| 1.5 | 2.18 | -89.1 | 2.168 | 826 | Q leading, fading |

A weak drive pulls the tanks to about 1.95 to 1.99 GHz, which places the wrong mode's frequency during acquire near 2.0 GHz. At 2.0 GHz, 0.7 mA barely holds the wrong mode to the end of the drive, so 1.5 mA was taken for a margin of two. It holds the tanks locked in the wrong mode with a swing of 1.36 V, against 1.09 V for the intended mode during acquire.

The forced start recovers about 4 ns after the drive ends. Scratch runs with a longer drive found the limit of the acquire window at code 0. A drive that ended at 35 ns still left the intended mode (lag 91.14 degrees at 2.3592 GHz), and one that ended at 37 ns left the wrong mode (lag -88.97 degrees at 2.1810 GHz). The drive of Section 2 ends at least 10 ns before that limit.

## 4. Commands

Both targets are in mk/modes.mk and are outside CI. They write a kit header for tt (build/kit/header_tt.spice) and a netlist that includes every cell of `make cells` (build/kit/cells.spice), and run sweep.py with three jobs.

    make mode-test     # forced start at codes 0, 8 and 15, run folder build/modes/forced
    make mode-seeds    # 20 seed pairs, 101 102 to 139 140, run folders build/modes/seeds_I_Q

mode-test prints the frequency and lag of each code and wrong_mode_starts. It fails if a start is not measured or ends with Q leading I. mode-seeds prints one line a seed pair and then the number of starts, the count of wrong-mode starts and the count of unmeasured starts. Wrong-mode starts are reported as a count, and only a run that fails to simulate or to be measured fails the target.

## 5. Results

All figures in this section come from the runs at commit 8bc6c06 at tt, 1.8 V and 27 C, with the gm pairs, tuning pairs and tail mirrors extracted from their layouts (`signoff extract`), the other leaves as schematics, netlist/xfmr.spice at 0.88 pF from each primary end to its secondary, the tuning-pair network of doc/tuning_pair.md (152 ohm gate resistors, an acquisition lag of about 12 degrees) and start-up noise of 15.7 pA/rtHz.

The forced start of `make mode-test` settled in the intended mode at every code, as the table below shows.

| Code | Lag (deg) | Frequency (GHz) |
|---|---|---|
| 0 | 91.19 | 2.33033 |
| 8 | 90.34 | 2.51952 |
| 15 | 90.26 | 2.63832 |

The run printed wrong_mode_starts = 0 and passed. The same forced start at codes 0 and 15 is the forced_mode row of signoff/enkwad_checks.toml, which CI runs at the four corners and at the ss_cold_rclow crossing.

The 60 starts from noise of `make mode-seeds` are summarized below.

| Figure | Value |
|---|---|
| Starts | 60 |
| Wrong-mode starts | 0 |
| Unmeasured starts | 0 |
| Lag at code 0, over the seeds | 91.16 to 91.21 deg |
| Lag at code 8, over the seeds | 90.34 deg |
| Lag at code 15, over the seeds | 90.26 deg |

No run failed to simulate or to be measured. The 60 ngspice runs took 60 to 113 s of CPU each, 5328 s in all, while the crossing and band-plot runs shared the machine. The runs of the earlier schematic design (270 ohm gate resistors, an acquisition lag of about 20 degrees) also gave 0 wrong-mode starts of 60.

### 5.1 Rerun on the 12 nH tank

`make mode-seeds` was run again on the circuits of commit 7e6a0db (12 nH tank, filtered gate line, 50 ohm centre taps, the drawn leaves extracted). All 60 starts settled with Q lagging I, as listed below. The mode test (`make mode-test`) was not rerun; the forced_mode row covers that start at the four corners in CI.

| Figure | Value |
|---|---|
| Starts | 60 |
| Wrong-mode starts | 0 |
| Unmeasured starts | 0 |
| Lag at code 0, over the seeds | 90.97 to 90.99 deg |
| Lag at code 8, over the seeds | 90.29 deg |
| Lag at code 15, over the seeds | 90.23 deg |

The 60 ngspice runs took 61 to 163 s of CPU each, 5522 s in all, while the crossing and device-voltage runs shared the machine. The longer centre-tap resistors of tune_pair (commit fb4bf7d) came after this run.

On the circuits of commit d47cb7c (80 ohm centre taps, doubled degeneration, start-up noise drawn every 20 ps), `make mode-seeds` was run again on the drawn leaves' extracted netlists in three parts at once, each with its own MODES_SEEDS and MODES_BUILD (seeds 101 to 113, 115 to 127 and 129 to 139). All 60 starts settled with Q lagging I, with none unmeasured: the lag was 90.96 to 90.98 degrees at code 0, 90.29 at code 8 and 90.27 at code 15. An earlier attempt on commit 603fc4c, one part with MODES_JOBS=8, ran only three starts at a time and was stopped after three seed pairs, all in the right mode.

## 6. Not covered

The make targets run the typical corner only. The forced start at codes 0 and 15 also runs at the four corners of the specification and one crossing in CI (forced_mode). Other crossings and mismatch were not run, nor was a forced wake-up through the sequencer (seq_macro). The drive trials and the margin of Section 3 rest on code 0 alone. The wrong mode was not forced in any other shape, such as a drive of one tank or an in-phase start.
