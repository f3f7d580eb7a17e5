# Tuning pair

## 1. Design

The tuning pair (cell tune_pair) steers the DAC current through the secondary of its tank's transformer. Its two nfet_01v8 devices (W = 24 um, L = 0.15 um, four fingers) are driven by the other tank, so the secondary current is in quadrature with its own tank. The pair of tank I is driven from tank Q, and the pair of tank Q from tank I crossed.

Each gate is fed from its tank node through a fixed res_high_po_5p73 of L = 1.4 um, about 150 ohm. With the pair's gate capacitance and the wiring of the drawn cell it gives a running lag of about 6 to 7 degrees at 2.5 GHz (extracted cell, Section 4). The running lag sets the top of the band: it enters the amplitude factor g = 1 + k r sin(theta), and a larger lag narrows the band. The earlier 270 ohm gave about 8 degrees on the schematic but 11.3 degrees on the first drawn cell, whose gate and lower-plate wiring adds about 3 degrees. A band run of the macro with the drawn leaves then put code 15 at 2.478 GHz at ss_hot, under the 2.50 GHz limit, and 2.516 GHz with the two resistors of that extracted netlist changed to 150 ohm.

A cap_mim_m3_1 of 6 x 6 um, about 76 fF, hangs from each gate. During acquisition an nfet_01v8 (W = 12 um, L = 0.15 um) bridges the two capacitors' lower plates. The bridge is a virtual ground for the differential drive, so the capacitors load the gates and the lag rises to about 12 degrees (extracted cell, tt), which makes the mode with Q leading I unstable at the forced code 15. Outside acquisition the switch is open and the capacitors only add the switch's small capacitance to the gates.

The gates sit at vdd and swing above it, as the tank nodes do. No switch is placed on them. The switch and the capacitors' lower plates are held at the level of the pair's tail by two res_high_po_0p35 of L = 20 um, about 21 kohm each, in both states. The lower plates therefore swing within the supply, and the switch turns off at the end of acquisition without a step in their DC level, so none of its junctions is forward-biased. The switch's gate is acquire_b, the buffered copy of acquire, high during acquisition.

The secondary's centre tap returns to vdd through five res_high_po_5p73 of L = 6.0 um in parallel, about 80 ohm (96 ohm at ss_hot with high resistors). Differential currents do not flow in the tap, so the resistor damps only the secondary's common mode (Section 5). It carries the pair's DC current and drops about 0.33 V at code 15.

## 2. Ports

The subcircuit pins are listed below in netlist order.

| Pin | Direction | Description |
|---|---|---|
| drive_p, drive_n | input | nodes of the other tank, at vdd with its swing |
| sp, sn | output | secondary ends, the pair's drains |
| tap | input | secondary centre tap, returned to vdd through the damping resistor |
| tail | input | DAC output, the pair's common source |
| acquire | input | acquire_b, high during acquisition |
| vdd, vss | supply | vss is also the body of every device |

## 3. Devices

The devices and the reason for each size are listed below. The values are those of the tt models.

| Device | Size | Value | Reason |
|---|---|---|---|
| M1, M2 | nfet_01v8, 24 / 0.15 um, four fingers | | switches 4 mA with the 0.7 V tank swing |
| RP, RN | res_high_po_5p73, L = 1.4 um | 152 ohm | running lag of about 6 to 7 degrees on the drawn cell, which keeps the top of the band at the slow corners |
| CP, CN | cap_mim_m3_1, 6 x 6 um | 76 fF | lag of about 12 degrees when bridged |
| MS | nfet_01v8, 12 / 0.15 um, two fingers | about 400 ohm on | a quarter of the two capacitors' reactance in series at 2.5 GHz |
| RBP, RBN | res_high_po_0p35, L = 20 um | 21 kohm | hold the lower plates at the tail level |
| RT[4:0] | res_high_po_5p73, L = 6.0 um, five in parallel | 80 ohm | damp the secondary's common mode at every corner and crossing |

RP and RN are 169 ohm at ss_cold and 134 ohm at ff_hot, the corners of Section 4.

## 4. Gate lag

The lag is measured by benches/blocks/tune_lag.sp. The bench drives two copies of the pair from ideal tank nodes at vdd, one with acquire low and a swing of 0.5 V peak on each node, the other with acquire high and 0.8 V, the swings of running and of acquisition. The drains sit at vdd and each tail sinks 3.73 mA, the DAC's code 15 current at tt. The lag is the angle of the differential drive over the differential gate voltage at the 2.5 GHz fundamental, taken over ten periods after four.

As committed, the deck includes build/cells/tune_pair.spice with the tt models and runs as `ngspice -b benches/blocks/tune_lag.sp` from the repository root after `make cells`. The figures below come from scratch copies of it, one for each corner and netlist. Each copy includes either the schematic's netlist or build/extracted/tune_pair.spice, which `signoff extract signoff/tune_pair.toml tune_pair` writes from the drawn cell. Its model lines, supply and temperature are those that signoff writes for the corners of signoff/tune_pair.toml: tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The 270 ohm columns are the same runs on the previous schematic and on the first drawn cell, both with res_high_po_2p85 of L = 1.1 um.

The running lags are listed below.

| Corner | 270 ohm, schematic | 270 ohm, extracted | 150 ohm, schematic | 150 ohm, extracted |
|---|---|---|---|---|
| tt | 8.1 deg | 11.3 deg | 4.7 deg | 6.7 deg |
| ss_cold | 9.2 deg | 12.8 deg | 5.4 deg | 7.6 deg |
| ff_hot | 7.1 deg | 9.9 deg | 4.1 deg | 5.8 deg |

The acquisition lags are listed below.

| Corner | 270 ohm, schematic | 270 ohm, extracted | 150 ohm, schematic | 150 ohm, extracted |
|---|---|---|---|---|
| tt | 18.9 deg | 20.5 deg | 11.2 deg | 12.3 deg |
| ss_cold | 22.2 deg | 23.9 deg | 13.4 deg | 14.6 deg |
| ff_hot | 15.7 deg | 17.2 deg | 9.3 deg | 10.2 deg |

The drawn cell adds about 2 degrees to the running lag, through 10.7 fF of wiring on each gate and 10.3 to 11.4 fF on each lower plate. About 0.6 fF of each gate's wiring is the larger heads of the res_high_po_5p73. At tt, 1 fF more on both gates adds 0.14 degrees to the running lag and 1 fF more on both lower plates adds 0.09 degrees.

The bench also prints the range of one lower plate while running. On the extracted cell it is 0.45 to 1.30 V at tt, 0.22 to 1.08 V at ss_cold and 0.68 to 1.51 V at ff_hot.

With the 270 ohm resistors, the lag was also taken in the macro, from scratch copies of the code 15 band runs (schematic) with the gate, tank and plate nodes saved. The acquisition window is 27 to 39 ns and the running window 55 to 80 ns. The lags in the macro are listed below, with the extremes over the whole run after core_en.

| Corner | Acquisition | Running | Lower plates | Across a lag capacitor |
|---|---|---|---|---|
| tt | 22.3 deg | 9.5 deg | -0.07 to 1.43 V | at most 1.42 V |
| ss_cold | 25.2 deg | 10.4 deg | -0.01 to 1.24 V | at most 1.35 V |
| ff_hot | 19.2 deg | 8.5 deg | 0.18 to 1.73 V | at most 1.45 V |

The lowest plate voltages last about 60 ps at the end of acquisition, too little to forward-bias a junction. The previous schematic gave 24.2 and 13.0 degrees in the same ss_cold run.

## 5. Second tone

### 5.1 Cause

The first landing's tanks carried a second tone near 3.9 GHz at ss_cold, code 15, 17 dB below the carrier, with tones at 1.16, 6.2 and 9.0 GHz beside it. A scratch copy of that band run (schematic) with the tank, secondary, gate and tail nodes saved showed a common-mode oscillation at 6.44 GHz. Its size in that run is listed below against the carrier's.

| Node | 2.52 GHz, differential | 6.44 GHz, common mode |
|---|---|---|
| Primary I | 762 mV | 156 mV |
| Secondary I | 732 mV | 147 mV |
| Tuning-pair gates I | 714 mV | 149 mV |
| Tail of gm pair I | | 142 mV |
| Tail of tuning pair I | | 67 mV |

The differential tones are this oscillation mixed with the carrier in the switching pairs. The tone at 3.92 GHz is 6.44 less 2.52 GHz, the tone at 9.0 GHz is their sum, and 1.16 GHz is twice the carrier less 3.92 GHz. The common mode is not seen by the outputs, so the 3.92 GHz product was the largest tone there. At the outputs it grew only after acquisition ended, from about 20 mV at 40 ns to its final 85 mV at 55 ns.

The same run had zero-volt sources in series with every pair and winding. The power at 6.44 GHz, taken from each port's voltage and current, showed that each tuning pair delivered 92 uW into its secondary, while each gm pair absorbed 7 uW and each gate network 13 uW. The tuning pair's common-mode drain current is the current that charges the capacitance of its tail, the DAC output, through the gates' common-mode drive from the other tank. With the primary coupled to the secondary in common mode by the windings and the overlap capacitance, this closes a loop through both tanks. The passive common-mode resonance of one transformer with the pairs' device loads at the ss_cold DC levels lies at 7.0 GHz with a Q of 6.6 (scratch .ac bench, schematic devices).

### 5.2 Fix

The centre tap is the only path that carries the common mode and not the differential current, so the damping resistor sits there. With the earlier gate network of Section 6, a tap resistor of 10 ohm put the tone 81 dB down at ss_cold, code 15, and 5 ohm left it 46 dB down. With the 270 ohm gate resistors, 20 ohm damped the oscillation within a few nanoseconds of the end of acquisition at every corner. With the 152 ohm gate resistors and the drawn leaves, 20 ohm left the tone 17 dB down at ss, 1.62 V, -40 C with low passives (code 15), 30 ohm left it 26 dB down, and 50 ohm puts it 57 dB down there and at least 58 dB down at the four corners (doc/failures.md, entry 21). With the tap tied straight to vdd the present gate network still oscillates, with the tone 16.5 dB down at tt and 12.6 dB down at ss_cold, code 15. A resistor in the primary's tap works as well, but it lowers the DC level of the gates and of the DAC output, whose headroom at ss_cold is about 8 mV.

### 5.3 Band and tone

The band runs are `python3 benches/sweep.py band --header HEADER --netlist CELLS --jobs 2`, one per corner, with the corner's kit header (models, temperature and supply) and a netlist that includes every build/cells/*.spice. The previous figures come from the same command on the schematic before this change. The tone figure is spur_code0_db and spur_code15_db, the dB by which the largest tone that is no harmonic of the carrier lies below it, the worse of I and Q. About 71 dB is the floor of the 25 ns window. The figures (schematic, 270 ohm gate resistors) are listed below.

| Corner | Code 0, previous | Code 0 | Code 15, previous | Code 15 | Tone at code 0 | Tone at code 15, previous | Tone at code 15 |
|---|---|---|---|---|---|---|---|
| tt | 2.359 GHz | 2.376 GHz | 2.627 GHz | 2.658 GHz | 71.2 dB | 30.8 dB | 75.4 dB |
| ss_cold | 2.287 GHz | 2.301 GHz | 2.535 GHz | 2.571 GHz | 71.6 dB | 17.2 dB | 75.0 dB |
| ss_hot | 2.284 GHz | 2.299 GHz | 2.509 GHz | 2.534 GHz | 71.4 dB | 72.9 dB | 72.0 dB |
| ff_hot | 2.430 GHz | 2.450 GHz | 2.706 GHz | 2.742 GHz | 72.9 dB | 75.8 dB | 75.4 dB |

The ratio of code 15 to code 0 at tt rises from 1.114 to 1.118, since the running lag is smaller. The smallest buffer amplitude, vout_min_mv, is 657 mV at tt and 506 mV at ss_cold, against 662 and 510 mV before.

A wake-up forced into Q leading I by `python3 benches/sweep.py mode --force 1.5e-3 --codes C --jobs 1` ends with Q lagging I at codes 0 and 15 at all four corners (wrong_mode_starts = 0). In each run the tanks hold Q about 89.6 degrees ahead of I at the end of the forcing, 20 to 25 ns.

### 5.4 Gate resistors of 150 ohm

The runs of this section were made with the 20 ohm tap of the time. The band command of Section 5.3 was run again with the 150 ohm gate resistors, once with the schematic of tune_pair and once with build/extracted/tune_pair.spice in its place. Every other leaf is its schematic. The figures with the schematic are listed below.

| Corner | Code 0 | Code 15 | Tone at code 0 | Tone at code 15 |
|---|---|---|---|---|
| tt | 2.384 GHz | 2.713 GHz | 58.7 dB | 19.5 dB |
| ss_cold | 2.308 GHz | 2.610 GHz | 59.5 dB | 13.1 dB |
| ss_hot | 2.306 GHz | 2.587 GHz | 59.0 dB | 60.6 dB |
| ff_hot | 2.459 GHz | 2.805 GHz | 58.7 dB | 69.9 dB |

The figures with the extracted cell are listed below.

| Corner | Code 0 | Code 15 | Tone at code 0 | Tone at code 15 |
|---|---|---|---|---|
| tt | 2.354 GHz | 2.668 GHz | 63.4 dB | 61.2 dB |
| ss_cold | 2.280 GHz | 2.582 GHz | 88.3 dB | 49.7 dB |
| ss_hot | 2.277 GHz | 2.540 GHz | 69.1 dB | 58.8 dB |
| ff_hot | 2.425 GHz | 2.751 GHz | 58.9 dB | 65.2 dB |

On the schematic the common-mode oscillation of Section 5.1 returns at tt and ss_cold, code 15, and the tone misses the 30 dB of the single_tone row. At ss_cold it lies at 4.15 GHz, 6.76 GHz less the carrier, and keeps its level to the end of the run; the 270 ohm schematic gave 83.1 dB in the same run. Lag at the gates damps the loop (Section 6), and the drawn cell's wiring adds about 2 degrees of running lag, so on the extracted cell the 3.99 GHz tone at ss_cold decays after acquisition and ends 49.7 dB down.

A wake-up forced into Q leading I by `python3 benches/sweep.py mode --force 1.5e-3 --codes 0 15 --jobs 2` with the extracted cell ends with Q lagging I at codes 0 and 15 at all four corners (wrong_mode_starts = 0). The tanks hold Q 89.6 to 89.8 degrees ahead of I from 19 to 25 ns. With the schematic the same holds at tt and ff_hot.

The extracted netlist of the first drawn cell with its gate resistors changed to 150 ohm, as in the band run of Section 1, gives code 15 at 2.542 GHz at ss_hot in the same command, 1.8 MHz above the redrawn cell.

## 6. Alternatives

The attempts below were run at code 15 with the band bench (schematic) before the cause was found.

| Change | Tone at tt | Tone at ss_cold | Result |
|---|---|---|---|
| Fixed 350 ohm with the switched capacitor, no tap resistor | 19.8 dB | 14.1 dB | worse than the previous schematic |
| Fixed 200 ohm, running lag of 6 degrees | 10.6 dB | 9.1 dB | worse, lag at the gates damps the loop |
| 1.7 kohm across the secondary | 9.7 dB | | worse |
| 350 ohm and 100 fF in series across the secondary | 11.6 dB | | worse |
| 100 fF across the secondary | 46.5 dB | | code 15 fell to 2.40 GHz at tt |
| 45 fF across the secondary | 37.6 dB | 17.8 dB | not enough |
| 200 fF or 450 fF from the tuning tail to vss | 15.6 dB | 12.5 to 14.0 dB | worse, more tail capacitance |

A switch from each lower plate to vss, with the plates held at the tail level while running, gave the same lags. At the end of acquisition it left the plates at vss with the gate swing on them, and they fell to about -0.6 V for half a nanosecond while they charged, so the switch across the plates replaced it.

### 5.5 Tap of 50 ohm

With the 50 ohm tap, the drawn leaves hold every other tone at least 58.7 dB below the carrier at the four corners (`signoff sim signoff/enkwad.toml band`, commit 8bc6c06) and at least 57.3 dB at the crossings (doc/crossings.md). The schematic of the same design, with no wiring, still carries the tone at ss_cold, code 15, 19.3 dB below the carrier, while tt is 69.5 dB down (`signoff sim ... band --schematic`). The margin against the common-mode loop therefore rests on about 2 degrees of running lag that the drawn gate and plate wiring adds. The sign-off rows simulate the extracted cell, so they hold the drawn circuit; a change of the gate wiring must be checked against the tone.

### 5.6 Gate resistors of 76 ohm, not kept

With the 152 ohm resistors on the drawn core, code 15 at ss_hot sits 0.4 % above its limit and code 0 at ff_hot 0.8 % above its own, so the band must widen at the slow corners' top before tank capacitance can set it lower. A smaller running lag was tried for that. The first runs were scratch edits of the extracted netlist that `signoff sim signoff/enkwad.toml band` wrote, run with `python3 benches/sweep.py band --header HEADER --netlist CELLS --jobs 2` on that run's corner header. Doubling each gate resistor in parallel, with 12 x 12 um lag capacitors, raised code 15 at ss_hot from 2.510 to 2.533 GHz and moved code 0 at ff_hot from 2.399 to 2.393 GHz. The common-mode oscillation of Section 5.1 then came back at code 15, 29.2 dB below the carrier at ss_cold and 16.8 dB at ss_cold_rclow. The tap resistance it needed at ss_cold_rclow, code 15, is listed below (same scratch netlist).

| Gate resistors | Tap | Tone at code 15, ss_cold_rclow |
|---|---|---|
| 76 ohm | 50 ohm | 16.8 dB |
| 76 ohm | 85 ohm | 28.1 dB |
| 76 ohm | 127 ohm | 68.2 dB |
| 102 ohm, one strip of L = 0.51 um, 9 x 9 um capacitors | 50 ohm | 20.0 dB |

The cell was then drawn at commit 5929ff7 with the two resistors in the strips that had been the dummies, the larger capacitors beside the pair and tap resistors of L = 10 um (five in parallel, 128 ohm), and tank_cap grew from 11 to 11.15 um. `signoff run signoff/tune_pair.toml` passed DRC, LVS and steered_fundamental (1.278 at ff_hot). The lags of that cell (benches/blocks/tune_lag.sp on its extracted netlist, as in Section 4) are listed below.

| Corner | Running | Acquisition | Lower plate while running |
|---|---|---|---|
| tt | 3.8 deg | 12.4 deg | 0.34 to 1.31 V |
| ss_cold | 4.3 deg | 14.6 deg | 0.10 to 1.08 V |
| ff_hot | 3.3 deg | 10.2 deg | 0.58 to 1.54 V |

The band figures of that commit come from `signoff sim signoff/enkwad.toml band --corner C` (extracted gm pairs, tuning pairs and tail mirrors), against the same bench on the kept design. They are listed below.

| Corner | Code 0, kept | Code 0, 76 ohm | Code 15, kept | Code 15, 76 ohm | Tone, 76 ohm | Smallest buffer amplitude, kept / 76 ohm |
|---|---|---|---|---|---|---|
| tt | 2.3303 GHz | 2.3047 GHz | 2.6383 GHz | 2.6354 GHz | 58.7 dB | 638.8 / 610.9 mV |
| ss_cold | 2.2587 GHz | 2.2331 GHz | 2.5554 GHz | 2.5463 GHz | 60.4 dB | 493.2 / 470.5 mV |
| ss_hot | 2.2544 GHz | 2.2291 GHz | 2.5102 GHz | 2.5060 GHz | 57.6 dB | 567.5 / 541.8 mV |
| ff_hot | 2.3986 GHz | 2.3734 GHz | 2.7183 GHz | 2.7193 GHz | 59.0 dB | 690.9 / 630.3 mV |

Both band rows were met, by 0.28 % at ff_hot and 0.24 % at ss_hot. At the same commit the tone bench of signoff/enkwad_checks.toml gave 58.7 dB at ss_cold_rclow, the forced bench gave wrong_mode_starts = 0 at ss_hot, ff_hot and ss_cold_rclow, the largest step at tt was 26.06 MHz (steps bench), and the device-voltage bench left the tuning pairs at 1.61 V at most. The crossings of doc/crossings.md still put code 0 at 2.385 GHz at ff_cold and 2.383 GHz at ss_cold_rclow (band bench only).

The model bench (`signoff sim signoff/enkwad.toml model --corner ff_hot`, same commit) gave -99.3 dBc/Hz at code 15, against the -100 dBc/Hz of phase_noise and the -100.8 that the same bench gives on the kept design at commit 0ac9218. The noise of r rose from -102.8 to -101.0 dBc/Hz, because the frequency at the top codes moves more with r when the lag is smaller, and the tank's own term rose from -105.2 to -104.3 dBc/Hz as the model's amplitude fell from 1.00 to 0.77 V. The same bench with the tap of that netlist set back to 50 ohm still gave -99.97 dBc/Hz, so the lag itself, not the tap, costs the row. The change was therefore reverted. The MIM share would have been about 51 % of the tank (255 of about 502 fF at tt, from the model's capacitance), as it already is with the kept cell (249 of 491 fF), against the 45 % of the architecture (Section 4, Band).

### 5.7 Tap of 80 ohm on the 12 nH secondary

The 12 nH secondary moved the common-mode oscillation down to about 6.1 GHz, and at the ss_cold_rclow crossing the 50 ohm tap left its mixing product 21.8 dB under the carrier at code 15 (doc/failures.md, entry 34). Tap resistors of L = 6.0 um, about 80 ohm, put it 62.5 dB down there. The larger DC drop, about 0.33 V at code 15, lowers code 15 at the ss_cold_rclow crossing by 0.3 % and leaves code 15 at ss_hot unchanged within 0.01 % (scratch runs of the band deck, doc/failures.md entry 34). The drawn cell with these resistors passes its DRC and LVS (`signoff run signoff/tune_pair.toml` at commit fb4bf7d, area 2116.8 um2).
