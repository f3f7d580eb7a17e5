# Bias distribution

## 1. Design

The bias distribution (cell bias_dist) takes the 50 uA reference that the chip's bias generator sinks from the ibias pin and mirrors it four times into MN, the diode-connected master unit (nfet_01v8, W = 16 um, L = 0.5 um, over a res_high_po_2p85 of L = 14.56 um, about 1.8 kohm) that sets the gate line ngate for every tail, DAC and buffer unit. The cell is a schematic and is not drawn.

The master's node nm reaches the gate line ngate through the filter resistor RF, a res_high_po_0p35 of L = 540 um (about 500 kohm). With the line's own load of about 2.7 pF in the macro (the gates of 12 tail units, 38 DAC units and 8 buffer sinks, and the routing estimate) the filter's corner lies near 120 kHz. It removes most of the noise that the reference sink, the mirrors and the master put on the line, which is common to the core and tuning currents and does not cancel in the frequency. Above the corner the line's noise is mostly RF's own thermal noise, sqrt(4kT/R) across the line's capacitance.

The reference flows from vdd through the input mirror device MP1 and its cascode MP1C into pg, and from pg through the input switch MSW to the pin. pg is the gate of MP1 and of the four leg devices MP2[3:0], so the pin sits one source-gate drop of MP1, less the small drop of MSW, under vdd. The leg cascodes MP2C[3:0] drain into MN. Every mirror and cascode device is a standard pfet_01v8, as the specification asks.

MP1 and MP2 are 40/0.5 um. At 50 uA they run close to weak inversion, where the source-gate drop at ss_cold is 1.22 V against 1.29 V for the 16/0.5 um device of the first design. A wider device would lower the drop further, by about 40 mV for each doubling of the width, but it loads pg with more gate. In power-down pg sits at vdd, and after enable the reference sink alone discharges it, so a wider MP1 starts the legs later. With 96/0.5 um mirrors the oscillator in the band bench did not settle before its measurement window at tt, ss_cold and ss_hot (doc/failures.md, entry 23). In the block bench of Section 3, which loads ngate with 100 fF, ngate settles to 1 % within 26 ns of enable at ss_cold and within 15 ns at the other corners with 40/0.5 um mirrors, against 15 to 22 ns for the lvt design. In the macro the line carries about 2.7 pF and settles more slowly, and it is not yet within 1 % of its final value when core_en rises at the slow corners with a 40 MHz clock. No bench of the project measures ngate inside the macro (Section 6). Each mirror device has 20 um2 of gate, against 8 um2 in the first design and 32 um2 in the lvt design. The mismatch between the legs was not simulated.

MP1C and MP2C are 96/0.25 um, wide for a small saturation voltage and short to keep the load on pc light. MSW is a standard nfet_01v8 of 16/0.15 um. With its gate at vdd it passes the 0.40 V of the pin at ss_cold with a drop of about 5 mV.

The cascode gate line pc is held by its own leg. MNB (nfet_01v8, 1/4 um) on ngate sinks about 6 uA through the diode-connected MPB (pfet_01v8, 1.5/1 um) from vdd. pc must sit under vdd by the source-gate drop of MP1C plus the saturation voltage of MP1, and still leave MP2C its own saturation voltage above ngate. The tightest corner is ss_hot, where ngate sits at 1.09 V with vdd at 1.62 V, which leaves 0.53 V for MP2 and MP2C together. The size of MPB also sets the start-up. A wider MPB charges pc past its final value before ngate rises and MNB starts to sink, and the cascodes then block the legs. The narrow MPB lets pc rise slowly, so the legs are on while ngate settles.

In power-down (bias_en low, bias_off high) MUG pulls pg to vdd, MDC pulls pc and MDN pulls ngate to vss, MSB cuts the pc leg from vdd, and MCL clamps the pin to vss, so the reference sink draws its current from vss and nothing flows from vdd. pc is pulled low rather than high, so the cascodes are already on when bias_en rises and the loop through ngate and MNB needs no start-up path.

The first design (commit 18b50a4) had pfet_01v8 mirrors of 16/0.5 um and a resistor RC of about 6 kohm between pg and pc, which carried the reference and set the cascode bias. The pin then sat an RC drop of 0.3 V under pg and held 74 mV at ss_cold on the transistor sink. The second design (commit 6a33b0a) introduced the present topology with pfet_01v8_lvt mirrors and cascodes (32/1 and 64/0.5 um), an lvt MPB and an nfet_01v8_lvt switch. It held the pin at 715 mV at ss_cold, but it departed from the standard pfet_01v8 mirrors of the specification, and the present sizes replace it.

### 1.1 Filter bypass

RF is bypassed from power-down until shortly after acquisition, so that the line settles through the master alone, as it did without the filter. Two switches in parallel carry the bypass.

| Switch | Devices | Closed while |
|---|---|---|
| MBC, MBN | pfet_01v8_lvt 20/0.35 and nfet_01v8 20/0.15, a transmission gate | core_en is low |
| MBA | pfet_01v8_lvt 20/0.35 | acquire is high, and for about 50 ns after it falls |

The bypass pfets are lvt devices, because with vdd at 1.62 V and -40 C a standard pfet and nfet are both nearly off with their channel near 1.1 V, where the line sits. MBN carries the line up from vss, where the pfets are off. MBC and MBN switch with core_en. MBA's gate, hold, is pulled to vss by MHN as soon as acquire rises, and charges from vdd through MHP and RH (res_high_po_0p35, 200 kohm) into CH (cap_mim_m3_1, 20 x 20 um, about 0.8 pF) after acquire falls. MBA therefore opens gradually, about 40 to 50 ns after acquisition ends. The delay lets the line recover from the kick of the code change, which moves the drains of the steered DAC units by up to 1 V at the end of acquisition, and the slow ramp sends most of MBA's channel charge to the master side. The sequencer raises ready 50 ns after acquisition ends.

In power-down MDN pulls ngate and MDM pulls nm to vss, and the bypass is closed. The filter draws no current.

## 2. Ports

The subcircuit pins are listed below in netlist order.

| Pin | Direction | Description |
|---|---|---|
| ibias | input | 50 uA reference, sunk by the chip's bias generator |
| bias_en | input | high enables the bias |
| bias_off | input | complement of bias_en |
| core_en | input | high when the core runs, opens the first bypass |
| acquire | input | high during acquisition, holds the second bypass |
| ngate | output | shared gate line of the tails, DAC units and buffer sinks |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Block bench

benches/blocks/bias_input.sp holds two copies of the cell on supplies of their own. One copy sinks its reference through the fixture's ref_sink (benches/fixture.spice, a kit nfet_01v8 of W = 40 um, L = 1 um, nf = 4, mirroring an ideal 50 uA), the other through an ideal 50 uA source. Each ngate carries 100 fF for the routing of the gate line. The enables switch at 100 ns with 100 ps edges. The bench prints the power-down pin voltage and supply current from 80 to 100 ns, the running figures from 350 to 400 ns, the settling of pg, pc and ngate to 1 % of their final values, ngate 15 ns after enable (when the static benches raise core_en) and at its peak, both as a share of its final value, MN's current and the saturation margin (source-drain voltage less the model's vdsat) of MP1 and MP1C at the last point. ngspice cannot address bus-named devices with @, so the bench shows the legs' current, source-drain voltage and vdsat in its log.

The bench runs through its own configuration, which signoff run never reads, at each corner:

    signoff sim signoff/bias/bias_input.toml bias_input --corner tt,ss_cold,ss_hot,ff_hot --schematic

signoff/bias/bias_input_crossings.toml runs the same bench at the five crossings of the macro's crossing configuration (ff_lowv, ff_cold, ss_cold_rclow, ss_hot_rclow, ff_hot_rchigh):

    signoff sim signoff/bias/bias_input_crossings.toml bias_input --corner ff_lowv,ff_cold,ss_cold_rclow,ss_hot_rclow,ff_hot_rchigh --schematic

Note that the fixture's sink is not an ideal source. Its output conductance gives 47.97 uA with 0.3 V on its drain and 52.27 uA with 1.2 V at ss_cold, and it draws exactly 50 uA only near its own gate voltage (0.67 V at tt, 0.72 V at ss_cold, 0.62 V at ff_hot). At ss_cold it stays within 1 % of 50 uA for a pin voltage from about 0.65 to 0.83 V.

## 4. Results

The figures below come from the schematic netlist (build/cells/bias_dist.spice, from `make cells`) in the runs of Section 3. "First" is the design of commit 18b50a4, "lvt" the design of commit 6a33b0a and "final" the design of commit e0e3ce7. The leg current is MN's current, the sum of the four legs. The margin is the smallest saturation margin of MP1, MP1C, MP2 and MP2C over both copies.

The fixture's transistor sink gives the following figures.

| Corner | Design | Pin voltage (mV) | Sink current (uA) | Leg current (uA) | Smallest margin (mV) |
|---|---|---|---|---|---|
| tt | first | 316 | 48.09 | 191.9 | 29.5 |
| tt | lvt | 1016 | 51.47 | 206.0 | 74.4 |
| tt | final | 699 | 50.15 | 200.3 | 198.4 |
| ss_cold | first | 74 | 39.75 | 158.5 | 43.6 |
| ss_cold | lvt | 715 | 49.99 | 198.4 | 93.5 |
| ss_cold | final | 398 | 48.23 | 192.4 | 144.5 |
| ss_hot | first | 173 | 46.37 | 184.8 | 19.1 |
| ss_hot | lvt | 823 | 50.67 | 201.4 | 62.1 |
| ss_hot | final | 593 | 49.74 | 198.6 | 88.1 |
| ff_hot | first | 611 | 49.95 | 199.5 | -5.1 |
| ff_hot | lvt | 1286 | 52.50 | 212.4 | 40.4 |
| ff_hot | final | 987 | 51.44 | 205.7 | 223.7 |

With the ideal 50 uA sink the mirror alone gives the figures below.

| Corner | Design | Pin voltage (mV) | Leg current (uA) |
|---|---|---|---|
| tt | first | 300 | 199.6 |
| tt | lvt | 1018 | 200.2 |
| tt | final | 699 | 199.7 |
| ss_cold | first | -15 | 199.4 |
| ss_cold | lvt | 715 | 198.5 |
| ss_cold | final | 396 | 199.4 |
| ss_hot | first | 139 | 199.2 |
| ss_hot | lvt | 825 | 198.8 |
| ss_hot | final | 593 | 199.6 |
| ff_hot | first | 610 | 199.7 |
| ff_hot | lvt | 1290 | 202.5 |
| ff_hot | final | 990 | 200.0 |

The final design holds the pin 398 mV above vss at ss_cold on the transistor sink. That is under the range where the sink draws 50 uA within 1 % (Section 3), so the sink draws 48.23 uA there, 3.5 % short, and the legs deliver 192.4 uA, 3.8 % short of 200 uA. At tt the sink draws 50.15 uA (0.3 % over), at ss_hot 49.74 uA (0.5 % under) and at ff_hot 51.44 uA (2.9 % over). With the ideal sink the leg current at tt is 0.15 % under 200 uA. Every pfet of the mirrors and cascodes is saturated at the four corners. The smallest margin, 88 mV, is that of MP2C at ss_hot, where vdd less ngate is smallest. MP1 keeps at least 158 mV.

In power-down both copies hold the pin within 16 mV of vss. The final cell draws 0.1 nA from vdd at tt and 15 nA at ff_hot, against 0.22 uA for the lvt design. The settling figures below are those of this bench, with 100 fF on ngate. After enable, pg settles to 1 % within 25 ns, ngate within 26 ns and pc within 55 ns at every corner. ss_cold is the slowest corner for pg and ngate, and ss_hot for pc. 15 ns after enable ngate has reached 90.7 % of its final value at ss_cold and over 99 % at the other corners, and it overshoots by at most 4.2 % (ss_cold). The lvt design, run with the same lines added to its bench, reached 91.0 to 99.0 % at 15 ns, with ff_hot the lowest. In the macro, where the line carries about 2.7 pF, ngate settles more slowly (Section 1). The running supply current of the cell is 246 to 263 uA over the corners, of which about 6 uA is the pc leg.

At the five crossings the final design holds the pin at 398 mV or more (ss_cold_rclow) on the transistor sink, and every pfet of the mirrors and cascodes keeps at least 128 mV of margin (MP2 at ss_cold_rclow). In the same bench, with 100 fF on ngate, ngate settles to 1 % within 27 ns and pc within 59 ns, and 15 ns after enable ngate has reached at least 92.4 % of its final value. The lvt and first designs were not run at the crossings.

## 5. Gate-line filter

The figures of this section come from the schematic (bias_dist, tune_dac, sf_buffer) with the drawn tail mirror simulated from its schematic netlist, at commit 6099623.

The relative current noise at 1 MHz was taken from benches/blocks/model_dac.sp, run alone on the four corners' headers of the model bench and the netlists of `make cells`. Each code there has a bias chain of its own, with the macro's load on its gate line. The common noise is sqrt((S_tune + S_core - S_r) / 2) from the printed densities. Before the filter (commit 75c6973, the bench with one line for all four codes) the common noise was 2.40e-7 per root hertz at tt, 85 % of it from the fixture's reference sink and its diode, 7 % from MP1, 5 % from MN and 2 % from the legs (device contributions of ngspice's .noise at tt). The figures with the filter are given below.

| Corner | Common noise, code 0 / 15 (1/rtHz) | Before the filter, code 15 (1/rtHz) | r noise, code 0 / 15 (1/rtHz) | Icore (mA) | Itune, code 0 / 15 (mA) |
|---|---|---|---|---|---|
| tt | 5.58e-8 / 5.46e-8 | 2.40e-7 | 3.51e-8 / 2.49e-8 | 1.183 | 0.794 / 4.111 |
| ss_cold | 5.19e-8 / 4.95e-8 | 2.43e-7 | 3.22e-8 / 2.25e-8 | 1.121 | 0.754 / 3.890 |
| ss_hot | 4.55e-8 / 4.03e-8 | not run | 3.02e-8 / 2.05e-8 | 1.146 | 0.776 / 3.953 |
| ff_hot | 6.00e-8 / 5.88e-8 | 2.37e-7 | 3.75e-8 / 2.67e-8 | 1.228 | 0.823 / 4.268 |

The figures before the filter at ss_cold and ff_hot come from the same bench at commit 75c6973. The filter lowers the common noise by 12 to 13 dB. The noise of r and every current are unchanged to four digits, since the filter carries no current.

The settling was checked in scratch runs of benches/static_short.sp at code 0, extended to 120 ns and saving ngate and nm, on the circuit above without the wire estimates. In these static benches core_en rises 15 ns after bias_en and acquire falls at 40 ns. ngate settles within 46 to 50 ns at ss_cold and ff_hot, against about 55 ns without the filter, because the code change at 40 ns kicks the line by about 10 mV and the bypass then still holds it to the master. After MBA has opened, ngate stays 0.9 mV above its value without the filter at ss_cold (1.0936 against 1.0927 V at 120 ns) and 1.1 mV above it at ff_hot (1.0045 against 1.0034 V). That kick is about 0.1 % of the line voltage and about 0.4 % of the currents, and it decays with the filter's time constant of about 1.3 us.

The macro rows below were run on commit efe2620, which has the filter without the wire estimates and the DAC's edge changes:

    signoff sim signoff/enkwad.toml band --corner ss_cold
    signoff sim signoff/enkwad.toml wake --corner ss_cold
    signoff sim signoff/enkwad.toml pdown --corner ff_hot

| Figure | Limit | Without the filter (Section 6) | With the filter |
|---|---|---|---|
| Code 0 frequency, ss_cold (GHz) | at most 2.38 | 2.262 | 2.2623 |
| Code 15 frequency, ss_cold (GHz) | at least 2.50 | 2.565 | 2.5651 |
| Buffer amplitude, ss_cold (mV) | at least 400 | 578.1 | 578.8 |
| Wake time, ss_cold (ns) | at most 200 | 174.06 | 174.06 |
| Frequency error at ready, ss_cold (%) | at most 1 | 0.0001 | 0.0009 |
| Amplitude error at ready, ss_cold (%) | at most 10 | 0.001 | 0.025 |
| Power-down current, ff_hot, code 9 (uA) | at most 5 | 0.472 | 0.472 |

The band bench at ss_cold, rerun on commit 6099623 with the wire estimates and the DAC's edge changes, gave 2.2638 GHz at code 0, 2.5663 GHz at code 15 and 576.8 mV at the buffers, and the wake bench there gave 174.06 ns, a frequency error of 0.0007 % and an amplitude error of 0.024 % at ready.

The wake bench reads its final figures 40 ns after ready, well inside the filter's time constant, so these figures hold only because the kick is small.

The model bench was run at ff_hot on commit 6099623, which still has the 10 nH transformer, on a copy whose benches/model.py starts its noise table with every key, as commit 88ed078 does. The drawn gm pairs, tuning pairs and tail mirror are extracted. The figures on the 12 nH tank are in doc/model.md.

    signoff sim signoff/enkwad.toml model --corner ff_hot

Its phase-noise terms at 1 MHz are listed below.

| Code | Common noise (1/rtHz) | d f / d ln I (MHz) | Common term (dBc/Hz) | r term (dBc/Hz) | Tank term (dBc/Hz) | Sum (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0 | 5.93e-8 | -0.133 | -165.09 | -112.66 | -116.43 | -111.14 |
| 5 | 5.91e-8 | 16.28 | -123.34 | -106.55 | -111.81 | -105.35 |
| 10 | 5.88e-8 | 29.89 | -118.12 | -104.14 | -108.44 | -102.64 |
| 15 | 5.82e-8 | 30.68 | -117.97 | -102.94 | -106.14 | -101.15 |

The common term meets its -109.5 dBc/Hz budget with at least 8 dB to spare. Before the filter it was about -105.5 dBc/Hz at code 15 (design review R13). The r term at code 15 is still 1.1 dB over its -104 dBc/Hz budget, since the tail and DAC units are unchanged, and the sum is 0.05 dB over -101.2 dBc/Hz. The model_frequency row gave 0.318 %.

## 6. Macro figures

The macro was checked with the commands below on the lvt design (commit 6a33b0a) and on the final design (commit e0e3ce7). The band bench ran at -j 1 on the four corners, two ngspice runs at a time. The gm pairs, tuning pairs and tail mirrors are extracted (capacitance only) and bias_dist, tune_dac, sf_buffer and tank_cap are schematics. The first design's figures are those of CI at commit 01c3448, whose cells are those of commit 18b50a4.

    signoff sim signoff/enkwad.toml band --corner tt,ss_cold,ss_hot,ff_hot
    signoff sim signoff/enkwad.toml wake --corner ss_cold
    signoff sim signoff/enkwad.toml pdown --corner ff_hot
    signoff sim signoff/enkwad.toml macro --corner tt

The macro figures of the three designs are compared below. The band figures are codes 0 and 15, and the amplitude and tone figures are the worst over the four corners and both codes.

| Figure | Limit | First | lvt | Final |
|---|---|---|---|---|
| Code 0 frequency, tt / ss_cold / ss_hot / ff_hot (GHz) | at most 2.38 | 2.330 / 2.259 / 2.254 / 2.399 | 2.331 / 2.263 / 2.256 / 2.399 | 2.331 / 2.262 / 2.256 / 2.399 |
| Code 15 frequency, tt / ss_cold / ss_hot / ff_hot (GHz) | at least 2.50 | 2.638 / 2.555 / 2.510 / 2.718 | 2.640 / 2.566 / 2.512 / 2.720 | 2.639 / 2.565 / 2.512 / 2.719 |
| Buffer amplitude (mV) | at least 400 | 493.2 (ss_cold) | 591.3 (ss_cold) | 578.1 (ss_cold) |
| Largest other tone below the carrier (dB) | at least 30 | 58.7 | 58.7 | 58.6 |
| Wake time, ss_cold (ns) | at most 200 | 174.06 | 174.06 | 174.06 |
| Power-down current, ff_hot, code 9 (uA) | at most 5 | 0.458 | 0.674 | 0.472 |
| Supply current, tt, code 8 (mA) | at most 19 | 11.98 | 12.85 | 12.50 |

At ss_cold the macro now receives 96 % of its nominal bias, against 79 % for the first design and 99 % for the lvt design, which sets the amplitude and code 15 there between the two. At tt the fixture's sink draws 0.3 % more than 50 uA, against 2.9 % for the lvt design, and the supply current falls back by 0.35 mA. Code 0 at ff_hot, an open row, is 2.39869 GHz, against 2.39855 GHz for the first design and 2.39873 GHz for the lvt design, each run on this machine. The power-down current is within 14 nA of the first design's, since the standard legs leak far less than the lvt legs. The wake runs give a frequency error of 0.0001 % and an amplitude error of 0.001 % at ready, which the wake rows accept. The settling of the gate lines inside the macro was not measured separately, only in the block bench of Section 3.

The final design was also run through the rows below, which share the static benches' early start. The quadrature run used 2 samples in place of the row's 30, so it shows only that the samples oscillate, not the spread. The code step ran through benches/sweep.py by hand with the tt header and netlist of the band run above, three runs at a time.

    signoff sim signoff/enkwad_checks.toml forced
    signoff sim signoff/enkwad_checks.toml tone
    signoff sim signoff/enkwad.toml quad --samples 2
    python3 benches/sweep.py steps --header HEADER --netlist NETLIST --folder FOLDER --jobs 3

Their figures are listed below.

| Row | Limit | Final |
|---|---|---|
| forced_mode, tt, ss_cold, ss_hot, ff_hot and ss_cold_rclow | at most 0 wrong-mode starts | 0 |
| single_tone_crossing, ss_cold_rclow (dB) | at least 30 | 59.7 |
| quadrature_error, tt, 2 samples (deg) | -4 to 4 | 1.67 |
| code_step, tt (MHz) | at most 30 | 25.22 (code 0 to 1) |

The macro's static benches raise core_en 15 ns after bias_en, while the sequencer waits 75 to 100 ns, so the band rows, not the wake rows, set how fast the bias must start.

## 7. Reference current

The macro is specified for a reference of 50 uA, and the band rows and the ibias pin were run with the reference 10 % low and high. benches/static.sp passes its `.param iref` (50u) to static_macro, and benches/sweep.py takes a reference from signoff's `--at iref=` (SIGNOFF_IREF) or from `--iref`, so the band bench runs its own deck with only the fixture's reference changed. The block bench of Section 3 takes `.param iref` for both of its sinks. The figures below come from `make iref-sweep` at commit 4edef59, which ran the commands below and took 486 s of wall time. Each band run took 40 to 58 s of CPU, two at a time.

    signoff sim signoff/enkwad.toml band --corner tt,ff_hot,ss_hot --at iref=45u,50u,55u -j 1
    signoff sim signoff/bias/bias_input.toml bias_input --corner tt,ss_cold,ss_hot,ff_hot --schematic --at iref=45u,50u,55u -j 1
    python3 scripts/iref_table.py build/iref/band/spec build/iref/pin/spec

The band runs simulate the gm pairs, tuning pairs and tail mirrors from their extracted layouts (capacitance only) and the other leaves as schematics. The pin figures come from the bias_dist schematic. The wake, quadrature, supply-current and phase-noise rows were not run with the reference moved, and the band was not run at ss_cold or at the crossings.

### 7.1 Band and buffer amplitude

ff_hot bounds code 0 and ss_hot bounds code 15. Every run is listed below.

| Corner | Reference (uA) | Code 0 (GHz) | Code 15 (GHz) | Smallest buffer amplitude (mV) | Rows |
|---|---|---|---|---|---|
| tt      | 45 | 2.31034 | 2.64246 | 692.6 | met |
| tt      | 50 | 2.31107 | 2.64357 | 739.7 | met |
| tt      | 55 | 2.31031 | 2.64985 | 776.5 | met |
| ff_hot  | 45 | 2.37187 | 2.71667 | 743.7 | met |
| ff_hot  | 50 | 2.37064 | 2.72243 | 805.2 | met |
| ff_hot  | 55 | 2.36802 | 2.73095 | 860.3 | met |
| ss_hot  | 45 | 2.23538 | 2.50674 | 569.7 | met |
| ss_hot  | 50 | 2.23708 | 2.50838 | 582.0 | met |
| ss_hot  | 55 | 2.23896 | 2.50962 | 585.8 | met |

The 50 uA runs repeat the CI figures of Section 1 of the README to the printed digits, so the deck's new parameter leaves the bench unchanged. signoff sim judged code0_frequency (at most 2.38 GHz), code15_frequency (at least 2.50 GHz) and buffer_amplitude (at least 400 mV) met in all nine runs, so they hold at 45 and 55 uA. The margins are smallest at 45 uA, where code 0 at ff_hot is 8.1 MHz under its limit and code 15 at ss_hot 6.7 MHz above it.

The slopes below are taken between 45 and 55 uA, over the 20 % between them, and the relative slopes refer to the 50 uA figure.

| Corner | Code 0 (MHz per %) | Code 0 df/f (% per %) | Code 15 (MHz per %) | Code 15 df/f (% per %) | Amplitude (mV per %) | Amplitude (% per %) |
|---|---|---|---|---|---|---|
| tt      | -0.002 | -0.0001 | 0.370 | 0.0140 | 4.20 | 0.57 |
| ff_hot  | -0.192 | -0.0081 | 0.714 | 0.0262 | 5.83 | 0.72 |
| ss_hot  |  0.179 |  0.0080 | 0.144 | 0.0057 | 0.81 | 0.14 |

The reference moves the core and tuning currents together, so their ratio, which sets the frequency, stays put, and what is left is the amplitude dependence of the devices' capacitance and the harmonics (doc/model.md, Section 2). A reference 10 % off moved the band by at most 8.5 MHz (code 15 at ff_hot, 55 uA). The slopes are not linear. Code 0 at tt is not monotonic, and code 15 at tt rises 1.1 MHz from 45 to 50 uA and 6.3 MHz from 50 to 55 uA. The amplitude follows the reference at tt and ff_hot but hardly at ss_hot, where the legs of bias_dist fall short at the higher reference (Section 7.2).

### 7.2 ibias pin

The pin sits one source-gate drop of MP1 under vdd, so it follows the supply and temperature and falls by 15 to 20 mV from 45 to 55 uA. The block bench gives the running figures below from 350 to 400 ns. The sink current is that of the fixture's kit sink, the legs' current is MN's, and the ratio is the legs' current over four times the sink's. The margins are source-drain voltage less vdsat, the smallest of the four legs for MP2 and MP2C.

| Corner | Reference (uA) | Pin, kit sink (mV) | Pin, ideal sink (mV) | Sink current (uA) | Leg current (uA) | Ratio | MP1 margin (mV) | MP2 margin (mV) | MP2C margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt      | 45 | 708.7 | 709.1  | 45.20 | 180.4 | 0.998 | 289 | 276 |   98 |
| tt      | 50 | 699.8 | 700.1  | 50.15 | 200.1 | 0.998 | 295 | 278 |   31 |
| tt      | 55 | 691.5 | 691.7  | 55.09 | 219.5 | 0.996 | 298 | 272 |  -28 |
| ss_cold | 45 | 406.4 | 403.9  | 43.45 | 173.0 | 0.995 | 203 | 179 |  -15 |
| ss_cold | 50 | 398.8 | 396.1  | 48.24 | 191.1 | 0.990 | 201 | 152 |  -65 |
| ss_cold | 55 | 391.6 | 388.8  | 53.02 | 208.1 | 0.981 | 198 | 112 | -113 |
| ss_hot  | 45 | 604.2 | 603.8  | 44.83 | 176.9 | 0.987 | 258 | 176 | -112 |
| ss_hot  | 50 | 594.0 | 593.5  | 49.74 | 194.3 | 0.977 | 256 | 124 | -168 |
| ss_hot  | 55 | 584.6 | 583.9  | 54.65 | 210.4 | 0.963 | 253 |  72 | -223 |
| ff_hot  | 45 | 997.9 | 1000.7 | 46.40 | 185.4 | 0.999 | 314 | 310 |  286 |
| ff_hot  | 50 | 988.1 | 990.9  | 51.45 | 205.5 | 0.999 | 328 | 321 |  214 |
| ff_hot  | 55 | 979.0 | 981.7  | 56.49 | 225.6 | 0.999 | 341 | 332 |  143 |

The pin is lowest at ss_cold with 55 uA, 391.6 mV on the kit sink and 388.8 mV on the ideal sink, so the chip's sink must hold its current with 0.39 V across it. It is highest at ff_hot with 45 uA, 997.9 mV on the kit sink and 1000.7 mV on the ideal one. The fixture's sink, with its drain about 0.3 V under its diode at ss_cold, draws 3.4 to 3.6 % less than it is set for, and a sink that must be accurate to 1 % there needs a smaller output conductance than the fixture's 40/1 um device. In power-down the clamp holds the pin between -17 mV (ss_hot, 55 uA) and -10 mV on the ideal sink, and at vss on the kit sink.

Two scratch runs of the band deck at code 0 on commit a003d35, written by benches/sweep.py with the netlist of the band runs above and with the pin added to the saved nodes, checked the pin inside the running macro. Over the meter's window (55 to 80 ns) it averaged 391.6 mV at ss_cold with 55 uA and 997.9 mV at ff_hot with 45 uA, within 0.1 mV of the block bench, with 0.2 mV peak to peak. The ff_hot run gave the same 2.37187 GHz as the band run, and the ss_cold run 2.2474 GHz.

The leg cascodes MP2C are below saturation at ss_cold and ss_hot at every reference, and at tt from 55 uA. ngate, their drain, sits at 1.31 V at ss_cold and 1.32 V at ss_hot at 50 uA, against the 1.09 V of Section 1, which leaves about 0.30 V for MP2 and MP2C together at vdd = 1.62 V. The rise matches the drop of the longer degeneration resistor that MN received at commit 603fc4c, about 1 kohm more at 200 uA, and the margins of Section 4 were taken before it. MP2 keeps at least 72 mV, so the legs still mirror the reference, but their current falls 2.3 % short of four times the sink's at ss_hot with 50 uA and 3.7 % short with 55 uA.

### 7.3 Datasheet figures

The figures for the datasheet are listed below. Typical is tt at 50 uA. The reference's range is the range that was run, and only the band rows were run across it.

| Parameter | Min | Typical | Max | Condition | View | Run |
|---|---|---|---|---|---|---|
| Reference current, sunk from ibias | 45 uA | 50 uA | 55 uA | band rows met at tt, ff_hot and ss_hot, codes 0 and 15 | extracted | make iref-sweep at 4edef59 |
| ibias voltage, running | 0.392 V | 0.700 V | 0.998 V | 45 to 55 uA, kit sink, four corners (min ss_cold at 55 uA, max ff_hot at 45 uA) | schematic | make iref-sweep at 4edef59 |
| Least voltage across the sink | 0.389 V | | | ideal sink, ss_cold, 55 uA, vdd = 1.62 V | schematic | make iref-sweep at 4edef59 |
| ibias voltage, power-down | -17 mV | -11 mV | 0 mV | 45 to 55 uA, four corners, ideal sink (min ss_hot at 55 uA), kit sink at vss | schematic | make iref-sweep at 4edef59 |
| Code 0 frequency against the reference | -0.0081 % per % | -0.0001 % per % | 0.0080 % per % | 45 to 55 uA (min ff_hot, max ss_hot) | extracted | make iref-sweep at 4edef59 |
| Code 15 frequency against the reference | 0.0057 % per % | 0.0140 % per % | 0.0262 % per % | 45 to 55 uA (min ss_hot, max ff_hot) | extracted | make iref-sweep at 4edef59 |
| Smallest buffer amplitude against the reference | 0.14 % per % | 0.57 % per % | 0.72 % per % | 45 to 55 uA (min ss_hot, max ff_hot) | extracted | make iref-sweep at 4edef59 |
