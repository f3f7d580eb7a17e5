# Bias distribution

## 1. Design

The bias distribution (cell bias_dist) takes the 50 uA reference that the chip's bias generator sinks from the ibias pin and mirrors it four times into MN, the diode-connected master unit (nfet_01v8, W = 16 um, L = 0.5 um, over a res_high_po_2p85 of L = 6.66 um) that sets the gate line ngate for every tail, DAC and buffer unit. The cell is a schematic and is not drawn.

The reference flows from vdd through the input mirror device MP1 and its cascode MP1C into pg, and from pg through the input switch MSW to the pin. pg is the gate of MP1 and of the four leg devices MP2[3:0], so the pin sits one source-gate drop of MP1, less the small drop of MSW, under vdd. The leg cascodes MP2C[3:0] drain into MN. Every mirror and cascode device is a low-threshold pfet_01v8_lvt. MP1 and MP2 are 32/1 um, and MP1C and MP2C are 64/0.5 um, wide enough for a small saturation voltage. MSW is an nfet_01v8_lvt of 8/0.15 um, because a standard nfet with its gate at 1.62 V would not pass the 0.75 V that the pin needs at ss_cold.

The cascode gate line pc is held by its own leg. MNB (nfet_01v8, 1/4 um) on ngate sinks 6 to 7.5 uA through the diode-connected MPB (pfet_01v8_lvt, 1.25/1 um) from vdd, so pc sits under vdd by more than the source-gate drop of MP1C. This leaves MP1 and MP2 a source-drain voltage above their saturation voltage, while the cascodes keep the rest. The total room for MP1 and MP1C together is the source-gate drop of MP1, because MP1C drains into the gate line pg. The lvt device must therefore be large enough to keep both saturated at ff_hot, where that drop is only 0.54 V, and small enough to hold the pin high at ss_cold.

In power-down (bias_en low, bias_off high) MUG pulls pg to vdd, MDC pulls pc and MDN pulls ngate to vss, MSB cuts the pc leg from vdd, and MCL clamps the pin to vss, so the reference sink draws its current from vss and nothing flows from vdd. pc is pulled low rather than high, so the cascodes are already on when bias_en rises and the loop through ngate and MNB needs no start-up path.

The design before this change had standard pfet_01v8 mirrors of 16/0.5 um and a resistor RC of about 6 kohm between pg and pc, which carried the reference and set the cascode bias. The pin then sat an RC drop of 0.3 V under pg, and the standard device's source-gate drop of 1.29 V at ss_cold left it at 74 mV on the transistor sink.

## 2. Ports

The subcircuit pins are listed below in netlist order.

| Pin | Direction | Description |
|---|---|---|
| ibias | input | 50 uA reference, sunk by the chip's bias generator |
| bias_en | input | high enables the bias |
| bias_off | input | complement of bias_en |
| ngate | output | shared gate line of the tails, DAC units and buffer sinks |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Block bench

benches/blocks/bias_input.sp holds two copies of the cell on supplies of their own. One copy sinks its reference through the fixture's ref_sink (benches/fixture.spice, a kit nfet_01v8 of W = 40 um, L = 1 um, nf = 4, mirroring an ideal 50 uA), the other through an ideal 50 uA source. Each ngate carries 100 fF for the routing of the gate line. The enables switch at 100 ns with 100 ps edges. The bench prints the power-down pin voltage and supply current from 80 to 100 ns, the running figures from 350 to 400 ns, the settling of pg, pc and ngate to 1 % of their final values, MN's current and the saturation margin (source-drain voltage less the model's vdsat) of MP1 and MP1C at the last point. ngspice cannot address bus-named devices with @, so the bench shows the legs' current, source-drain voltage and vdsat in its log.

The bench runs through its own configuration, which signoff run never reads, at each corner:

    signoff sim benches/blocks/bias_input.toml bias_input --corner tt,ss_cold,ss_hot,ff_hot --schematic

Note that the fixture's sink is not an ideal source. Its output conductance gives 47.97 uA with 0.3 V on its drain and 52.27 uA with 1.2 V at ss_cold, and it draws exactly 50 uA only near its own gate voltage (0.67 V at tt, 0.72 V at ss_cold, 0.62 V at ff_hot). At ss_cold it stays within 1 % of 50 uA for a pin voltage from about 0.65 to 0.83 V.

## 4. Results

The figures below come from the schematic netlist (build/cells/bias_dist.spice, from `make cells`) in the runs of Section 3. "Before" is the design of commit 18b50a4, "after" the design of commit 6a33b0a. The leg current is MN's current, the sum of the four legs. The margin is the smallest saturation margin of MP1, MP1C, MP2 and MP2C over both copies.

The fixture's transistor sink gives the following figures.

| Corner | Design | Pin voltage (mV) | Sink current (uA) | Leg current (uA) | Smallest margin (mV) |
|---|---|---|---|---|---|
| tt | before | 316 | 48.09 | 191.9 | 29.5 |
| tt | after | 1016 | 51.47 | 206.0 | 74.4 |
| ss_cold | before | 74 | 39.75 | 158.5 | 43.6 |
| ss_cold | after | 715 | 49.99 | 198.4 | 93.5 |
| ss_hot | before | 173 | 46.37 | 184.8 | 19.1 |
| ss_hot | after | 823 | 50.67 | 201.4 | 62.1 |
| ff_hot | before | 611 | 49.95 | 199.5 | -5.1 |
| ff_hot | after | 1286 | 52.50 | 212.4 | 40.4 |

With the ideal 50 uA sink the mirror alone gives the figures below.

| Corner | Design | Pin voltage (mV) | Leg current (uA) |
|---|---|---|---|
| tt | before | 300 | 199.6 |
| tt | after | 1018 | 200.2 |
| ss_cold | before | -15 | 199.4 |
| ss_cold | after | 715 | 198.5 |
| ss_hot | before | 139 | 199.2 |
| ss_hot | after | 825 | 198.8 |
| ff_hot | before | 610 | 199.7 |
| ff_hot | after | 1290 | 202.5 |

Before the change MP1 and MP2 sat 5 mV inside triode at ff_hot, and at ss_cold the ideal sink held the pin below vss. After it every pfet of the mirrors and cascodes is saturated at the four corners. The mirror's leg current at tt is 0.3 % above the old design's. The rise of the leg current on the transistor sink at tt and ff_hot comes from the sink, which draws 3 to 5 % more than 50 uA when the pin sits well above its gate voltage.

In power-down both copies hold the pin within 16 mV of vss, and the cell draws 0.8 nA from vdd at tt and 0.22 uA at ff_hot, which is leakage of the lvt devices. The pc pull-down leaves the leg cascodes on in power-down, so the leg devices get no stacking. After enable pg settles to 1 % within 19 ns, ngate within 22 ns and pc within 41 ns at every corner, with ff_hot the slowest.

## 5. Macro figures

The macro was checked with the commands below on the design of commit 6a33b0a. The gm pairs, tuning pairs and tail mirrors are extracted (capacitance only) and bias_dist, tune_dac, sf_buffer and tank_cap are schematics. The old figures are those of CI at commit 01c3448.

    signoff sim signoff/enkwad.toml band --corner CORNER
    signoff sim signoff/enkwad.toml wake --corner ss_cold
    signoff sim signoff/enkwad.toml pdown --corner ff_hot
    signoff sim signoff/enkwad.toml macro --corner tt

The macro figures before and after the change are compared below. The band figures are codes 0 and 15, and the amplitude and tone figures are the worst over the four corners and both codes.

| Figure | Limit | Before | After |
|---|---|---|---|
| Code 0 frequency, tt / ss_cold / ss_hot / ff_hot (GHz) | at most 2.38 | 2.330 / 2.259 / 2.254 / 2.399 | 2.331 / 2.263 / 2.256 / 2.399 |
| Code 15 frequency, tt / ss_cold / ss_hot / ff_hot (GHz) | at least 2.50 | 2.638 / 2.555 / 2.510 / 2.718 | 2.640 / 2.566 / 2.512 / 2.720 |
| Buffer amplitude (mV) | at least 400 | 493.2 (ss_cold) | 591.3 (ss_cold) |
| Largest other tone below the carrier (dB) | at least 30 | 58.7 | 58.7 |
| Wake time, ss_cold (ns) | at most 200 | 174.06 | 174.06 |
| Power-down current, ff_hot (uA) | at most 5 | 0.458 | 0.674 |
| Supply current, tt, code 8 (mA) | at most 19 | 11.98 | 12.85 |

The macro now receives its full reference at ss_cold, 26 % more bias than before, which raises the amplitude and code 15 there. At tt and ff_hot the fixture's sink draws 3 to 5 % more than 50 uA (Section 4), which accounts for the 0.87 mA rise of the supply current at tt. Code 0 at ff_hot, an open row, rose by 0.18 MHz, from 2.39855 to 2.39873 GHz, against a run of the design of commit 18b50a4 on the same machine. The power-down current rose by the 0.22 uA of leakage of the lvt legs. The wake runs give a frequency error of 0.0001 % and an amplitude error of 0.001 % at ready, which the wake rows accept. The settling of the gate lines inside the macro was not measured separately, only in the block bench of Section 3.
