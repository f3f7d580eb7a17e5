# Tuning DAC

## 1. Design

The tuning DAC (cell tune_dac) sets the tail current of the two tuning pairs from the static code tune3 to tune0. Each of its two matched outputs, outi and outq, sinks a floor of four units plus 1, 2, 4 and 8 code units for tune0 to tune3. A floor unit is the degenerated nfet of the tail mirrors (nfet_01v8, W = 16 um, L = 0.5 um, two fingers, over a res_high_po_2p85 of L = 14.56 um, about 1.8 kohm and 0.36 V at tt), and a code unit is the same device scaled by about 1.125 (W = 18 um over a res_high_po_2p85 of L = 12.2 um, about 1.5 kohm). The code units' resistor is about 4 % shorter than the tail unit's resistance times 16/18, since at ss_hot the code units lose about 3 % of their current to headroom against the tail units and the band's top needs it there (doc/failures.md, entry 35). The resistors were 6.66 and 5.78 um (0.9 and 0.8 kohm) until their degeneration was doubled for the noise of r. All units sit on the same gate line ngate, so the noise of the reference and of the mirrors is common to the core and tuning currents and cancels in their ratio. With the nominal unit of 200 uA, each output is designed to carry 0.8 mA at code 0 and about 4.3 mA at code 15, in steps of about 233 uA. The larger code units widen the band at its top end, which the drawn core needs at ss_hot (doc/failures.md, entry 20).

Every unit has its own switch pair. The output switch (W = 10 um, L = 0.15 um) connects the unit to its output when the unit is selected, and the dump switch (W = 4 um, L = 0.15 um) connects it to vdd otherwise, so the supply current does not change with the code. The floor units have output switches of the same size gated by core_en, so that every unit sees the same drop and the binary weights hold. The I and Q units are separate instances, to be drawn common centroid.

The complement of each code bit is made inside the cell. Two kit NOR gates per bit merge core_en into the switch gates, so steerK is tuneK and core_en, and dumpK is the complement of tuneK and core_en. With core_en low both switches of every unit are open and the DAC draws only leakage. A series enable switch in the output, as in the tail mirrors, was tried first and rejected because the tuning pair leaves its tail only about 0.46 V at code 15 at 1.62 V and -40 C, and the unit needs about 0.47 V of that.

### 1.1 Code edges and wire loads

Each code pin reaches the gates through RT, a res_high_po_0p35 of L = 31 um (about 29 kohm), and each steer and dump net carries a cap_mim_m3_1 to vss: 7 x 7 um on steer0, steer1 and every dump net, 10 x 10 um on steer2 and 14 x 14 um on steer3, about in proportion to the output switches that each drives. Without them, the kit buffers' fast edges and the output switches' gate capacitance carried the lightly driven gate nets up to 0.14 V past the rails at 1.98 V (design review R22). The code is static once acquisition has ended, so the slower edges cost nothing.

The cell also holds wire estimates for its longest nets, based on 0.085 fF per um of a 0.14 um metal1 track over field (the kit's 25.78 aF/um2 of area and 40.57 aF/um on each edge). They are 17 fF on ngate across the 38 units (about 200 um), 13 fF on each of outi and outq (about 150 um), and 8.5 fF on each of steer3, dump3 and core_en (about 100 um).


The subcircuit pins are listed below in netlist order.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | dump current returns to vdd |
| ngate | input | shared gate line from bias_dist |
| core_en | input | high enables both outputs |
| tune0 to tune3 | input | static code, tune0 is the least significant bit |
| outi, outq | output | current sinks into the I and Q tuning-pair tails |

## 3. Code mapping

The units steered to each output follow the code as shown below. Units that are not steered are dumped to vdd.

| Input | Units per output | Nominal current |
|---|---|---|
| core_en | 4 (floor) | 0.8 mA |
| tune0 | 1 | 0.225 mA |
| tune1 | 2 | 0.45 mA |
| tune2 | 4 | 0.9 mA |
| tune3 | 8 | 1.8 mA |
| core_en low | none, all switches open | 0 |

## 4. Block bench

The block bench drives the DAC from bias_dist, which takes an ideal 50 uA sink at ibias, and loads each output with a tune_pair whose gates sit at vdd, the tank's DC level, with acquire low and 5 ohm from each drain to vdd. The code pins and core_en are driven through sky130_fd_sc_hd__buf_2 cells. The DAC and its loads have their own supply source, so the supply current is that of the DAC alone. Core_en rises at 100 ns and the code counts from 0 to 15 from 200 ns, 20 ns per code. Each current is the mean over the last 8 ns of its code. The bench also sweeps the drain of one unit on ngate to find its saturation knee, the drain voltage where the unit falls 1 % under its saturation line.

The typical run is `ngspice -b benches/blocks/dac.sp` from the repository root. The slow run uses the same deck with the ss section, 1.62 V and -40 C:

    sed -e 's/sky130.lib.spice tt$/sky130.lib.spice ss/' -e 's/^\.param vdd     = 1.8$/.param vdd     = 1.62/' \
        -e 's/^\.temp 27$/.temp -40/' benches/blocks/dac.sp > /tmp/dac_ss.sp && ngspice -b /tmp/dac_ss.sp

The ss section keeps the poly resistors at their typical values. The kit path is written in full in the deck because ngspice does not expand environment variables in .lib lines.

## 5. Results

All figures below come from the schematic netlist (build/cells/tune_dac.spice, from `make cells`) in the two runs of Section 4 at the design of commit c286278, with the 2.85 um resistors and the 1.125 code units. The output currents per code are given in the following table. outq equals outi to every printed digit, since these runs have no mismatch.

| Code | Nominal (mA) | tt, 1.8 V, 27 C (mA) | ss, 1.62 V, -40 C (mA) |
|---|---|---|---|
| 0 | 0.800 | 0.791 | 0.781 |
| 1 | 1.025 | 1.013 | 1.000 |
| 2 | 1.250 | 1.235 | 1.218 |
| 3 | 1.475 | 1.456 | 1.437 |
| 4 | 1.700 | 1.678 | 1.655 |
| 5 | 1.925 | 1.899 | 1.873 |
| 6 | 2.150 | 2.120 | 2.090 |
| 7 | 2.375 | 2.341 | 2.307 |
| 8 | 2.600 | 2.562 | 2.525 |
| 9 | 2.825 | 2.782 | 2.740 |
| 10 | 3.050 | 3.002 | 2.956 |
| 11 | 3.275 | 3.222 | 3.172 |
| 12 | 3.500 | 3.442 | 3.387 |
| 13 | 3.725 | 3.661 | 3.602 |
| 14 | 3.950 | 3.880 | 3.816 |
| 15 | 4.175 | 4.099 | 4.029 |

The summary figures printed by the same runs are given below.

| Figure | Name printed | tt | ss, cold |
|---|---|---|---|
| Largest step | step_max_ua | 222.0 uA | 219.0 uA |
| Smallest step | step_min_ua | 218.9 uA | 213.5 uA |
| I to Q mismatch, largest over codes | mismatch_iq_max_pct | 0 % | 0 % |
| Supply current, lowest over codes | idd_ma_min | 8.199 mA | 8.059 mA |
| Supply current, highest over codes | idd_ma_max | 8.249 mA | 8.136 mA |
| Supply current with core_en low | idd_off_ua | 0.001 uA | 0.0001 uA |
| Settling to 1 % after core_en | settle_core_en_ns | 12.1 ns | 12.9 ns |
| Gate line | ngate_v | 1.048 V | 1.076 V |
| Unit current at 1.0 V drain | i_unit_ua | 199.1 uA | 198.9 uA |
| Lowest unit drain, over codes | vd_min_v | 0.674 V | 0.460 V |
| Unit knee | knee_v | 0.507 V | 0.470 V |
| Headroom above the knee | headroom_mv | 166 mV | -10 mV |
| ibias pin | ibias_v | 0.300 V | 0.023 V |

The outputs run about 2 % under nominal at the top code at tt, because the units sit at a lower drain voltage than the diode unit of bias_dist. The steps shrink slightly with the code for the same reason. The supply current varies by 0.6 % at tt and 1.0 % at the slow corner. At the slow corner the top codes leave the units 10 mV under their knee, so the output at code 15 there is 1.7 % under its typical value.

### 5.1 Code edges

The code edges were checked in a scratch deck outside the repository: bias_dist on an ideal 50 uA sink, tune_dac with a tune_pair on each output, core_en and the four code pins driven through sky130_fd_sc_hd__buf_2 cells with 100 ps source edges, counting through every code at ff, 1.98 V, -40 C, from the schematic netlists of `make cells`. The highest and lowest voltages of the gate nets are listed below.

| Net | Before (V) | Commit 6099623 (V) |
|---|---|---|
| dump0, highest | 2.122 | 2.000 |
| steer0, highest / lowest | 2.098 / -0.098 | 2.003 / -0.009 |
| steer3, highest / lowest | 2.061 / -0.062 | 2.030 / -0.030 |
| tuneb0 to tuneb3, highest | 2.059 | 1.998 |

steer3 still rises 50 mV over the supply. The make device-voltages run was not repeated.

### 5.2 Noise

The relative noise of r at 1 MHz, from benches/blocks/model_dac.sp at commit 6099623 (schematic DAC, the tail mirror's schematic netlist), is 2.49e-8 per root hertz at code 15 and 3.51e-8 at code 0 at tt, 2.25e-8 and 3.22e-8 at ss_cold, 2.05e-8 and 3.02e-8 at ss_hot, and 2.67e-8 and 3.75e-8 at ff_hot. At code 15 and tt, 73 % of it comes from the six tail units of the core, 20 % from the 19 DAC units and most of the rest from the degeneration resistors. 94 % of each unit device's noise is flicker noise. The DAC currents at codes 0 and 15 are 0.794 and 4.111 mA at tt and 0.754 and 3.890 mA at ss_cold, as before the gate-line filter and the edge changes.

## 6. Mismatch

The two samples below were run with the first units (0.69 um wide resistors, 16/0.5 code units) and are not yet repeated with the present ones. Two samples of the tt_mm section were run with fixed seeds, `ngspice -D rndseed=N -b` on the deck with tt replaced by tt_mm, for N = 1 and 2. They are given in the table below.

| Seed | Code 0, outi / outq (mA) | Code 15, outi / outq (mA) | step_min_ua | step_max_ua | mismatch_iq_max_pct |
|---|---|---|---|---|---|
| 1 | 0.821 / 0.803 | 3.840 / 3.844 | 183.2 | 231.5 | 2.8 |
| 2 | 0.770 / 0.773 | 3.576 / 3.586 | 143.8 | 193.8 | 1.5 |

In both samples the extreme step is the code 7 to 8 transition, at 1.17 and 0.73 times the typical step. The spread is the mismatch of the units themselves. A step 1.17 times the typical one takes the band's largest frequency step from 24 MHz to about 28 MHz, close to its 30 MHz limit.

## 7. Limits

The unit's headroom at 1.62 V and -40 C is set by the tuning pair's tail voltage, not by the DAC. A wider tuning pair, or a unit with less degeneration drop, would restore it. The runs above use an ideal sink at ibias, since the bias_dist input of that commit held the pin at 23 mV at that corner. The present input holds it at 398 mV there, where the fixture's transistor sink delivers 48.23 uA, 3.5 % under 50 uA (doc/bias_dist.md), but these runs have not been repeated with it. The high-resistance poly corner of the ss_cold and ss_hot sign-off corners is not covered by these runs.
