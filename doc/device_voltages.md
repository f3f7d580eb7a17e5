# Device voltages

## 1. Run

`make device-voltages` wakes the macro with its sequencer at code 15 through signoff/volts/enkwad_volts.toml, outside CI, at the highest supply at both ends of the temperature range and at the slow cold corner. The run covers power-up of the bias, acquisition at the forced code 15 with the lag capacitors bridged, and 60 ns of running after ready. benches/volts.py flattens the netlist, saves every node of the core's devices and reports, for every MOS device of the core, the peak drain-source, gate-source and gate-drain voltage and the largest forward bias of its drain or source junction. The kit states its 1.8 V devices for 0 to 1.95 V across the terminals and body bias up to 0.3 V forward. Each run writes its full table to code_15/volts.md in its folder.

## 2. Results

The table below gives the peak over the devices of each instance, from the run at commit 8bc6c06 with the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics.

| Instance | Devices | ff_hot, 1.98 V, 85 C (V) | ff_cold, 1.98 V, -40 C (V) | ss_cold, 1.62 V, -40 C (V) |
|---|---|---|---|---|
| xgm_i, xgm_q | 12 each | 1.324 | 1.324 | 1.262 |
| xtune_i, xtune_q | 14 each | 1.708 | 1.614 | 1.597 |
| xbuf_i, xbuf_q | 6 each | 1.797 | 1.634 | 1.424 |
| xtail | 36 | 1.747 | 1.682 | 1.242 |
| xdac | 148 | 2.066 | 2.078 | 1.733 |
| xbias | 16 | 2.037 | 2.048 | 1.707 |
| kit buffers of the digital inputs | 6 each | 2.037 | 2.048 | 1.740 |
| Largest junction forward bias | | 0.086 | 0.098 | 0.120 |

No device that touches a tank, a secondary or a lag capacitor comes within 0.15 V of the kit's 1.95 V, so the acquisition switch on the lower plates (design review R10) keeps the tank swing above vdd off every junction and oxide. No junction is forward-biased by more than 0.12 V.

At 1.98 V, the top of the specification's supply range, every device that spans the whole supply exceeds the kit's 1.95 V, and the inverters and buffers of the digital inputs overshoot the supply by up to 0.1 V on their edges, to 2.08 V in the DAC's code inverters. That is 129 devices at each fast corner, all of them logic, switches or bias devices across the rails. The supply range is the specification's, so no change of the design brings them under 1.95 V at 1.98 V; the item stays open in signoff/pending as device_voltages.

## 3. Rerun with the rebuilt bias input

After bias_dist's input was rebuilt (doc/bias_dist.md), `make device-voltages` was run again on the circuits of commit 9818593, with the same views. The totals are listed below. The terminal_voltage row still fails at both fast corners, now with 127 devices over the kit's 1.95 V, and forward_bias is met. The largest forward bias rose from 0.120 to 0.195 V at ss_cold, still under the row's 0.3 V. The run prints no per-instance peaks, so the table of Section 2 is not repeated for it.

| Figure | ff_hot, 1.98 V, 85 C | ff_cold, 1.98 V, -40 C | ss_cold, 1.62 V, -40 C |
|---|---|---|---|
| Largest drain, gate or source pair (V) | 2.066 | 2.078 | 1.733 |
| Largest junction forward bias (V) | 0.135 | 0.169 | 0.195 |
| Devices over 1.95 V | 127 | 127 | 0 |


## 4. Rerun on the 12 nH tank and the filtered gate line

`make device-voltages` was run again on the circuits of commit 7e6a0db, with the 12 nH transformer, the filtered gate line and the slowed code edges of tune_dac, the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. The peak over the devices of each group is listed below.

| Instance | ff_hot, 1.98 V, 85 C (V) | ff_cold, 1.98 V, -40 C (V) | ss_cold, 1.62 V, -40 C (V) |
|---|---|---|---|
| xgm_i, xgm_q | 1.473 | 1.478 | 1.429 |
| xtune_i, xtune_q | 1.754 | 1.672 | 1.652 |
| xbuf_i, xbuf_q | 1.797 | 1.665 | 1.448 |
| xtail | 1.742 | 1.681 | 1.247 |
| xdac | 2.014 | 2.032 | 1.678 |
| xbias | 2.023 | 2.030 | 1.693 |
| kit buffers of the digital inputs | 2.034 | 2.039 | 1.850 |
| Largest junction forward bias | 0.120 | 0.155 | 0.230 |
| Devices over 1.95 V | 134 | 134 | 0 |

The tank-side devices stay at least 0.15 V under the kit's 1.95 V although the 12 nH tank swings about 18 % more. The slowed code edges bring the DAC's code inverters from 2.08 V to at most 2.01 V, 0.03 V over the supply. The peaks of 2.014 and 2.032 V in xdac are the dump switches, whose sources dip about 0.05 V under vss when a unit is steered. The kit buffers that drive the switches overshoot the 1.98 V supply by up to 0.06 V on their edges. Every one of the 134 devices spans the whole supply, so at 1.98 V it is over 1.95 V before any overshoot, and the row stays open as device_voltages. No junction is forward-biased by more than 0.23 V, under the row's 0.3 V. At ss_cold the code buffers reach 1.85 V across their devices, 0.23 V beyond the 1.62 V supply, on the edges into the DAC's new series resistors and decoupling capacitors. That is under the rating, and its cause was not examined further.

## 5. Rerun with the damped centre tap and the doubled degeneration

`make device-voltages` was run again on the circuits of commit d47cb7c: the 80 ohm centre taps of tune_pair, the doubled degeneration of every gate-line unit with the redrawn tail mirror (doc/failures.md, entries 34 and 35), and start-up noise drawn every 20 ps, with the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. The wake deck now runs on KLU; this bench keeps its own 5 ps step. The run ended SIGNOFF FAIL on both of its rows. The peak over the devices of each group is listed below.

| Instance | ff_hot, 1.98 V, 85 C (V) | ff_cold, 1.98 V, -40 C (V) | ss_cold, 1.62 V, -40 C (V) |
|---|---|---|---|
| xgm_i, xgm_q | 1.281 | 1.306 | 1.225 |
| xtune_i, xtune_q | 1.703 | 1.664 | 1.585 |
| xbuf_i, xbuf_q | 1.795 | 1.625 | 1.310 |
| xtail | 1.740 | 1.681 | 1.306 |
| xdac | 2.014 | 2.032 | 1.678 |
| xbias | 2.023 | 2.030 | 1.693 |
| kit buffers of the digital inputs | 2.034 | 2.039 | 1.850 |
| Largest junction forward bias | 0.120 | 0.155 | 0.313 |
| Devices over a rating | 134 | 134 | 2 |

The devices over 1.95 V are the same 134 as in Section 4, at the same peaks, set by the 1.98 V supply and the kit buffers' edges. New is a forward bias of 0.313 V, over the 0.3 V that the bench allows, on the drain and source junctions of the acquisition switch (x14 and x25) of the I tuning pair at ss_cold, code 15, during the start; the Q pair's switch reached 0.088 V in the same run. The switch bridges the lower plates of the gate capacitors, which are held at the tail level through 21 kohm and swing with the gates while acquire is high. The imbalance between the I and Q pairs points to the I tank's start from its own noise draw, and which of the three changes since Section 4 raised it from 0.230 V was not run down.
