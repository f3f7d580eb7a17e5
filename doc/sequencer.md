# wake_seq sequencer

## 1. Design

The sequencer wakes the enkwad macro from power-down and holds it there while enable is low. It is written in SystemVerilog (rtl/wake_seq.sv) and taken through the stock OpenROAD flow onto sky130_fd_sc_hd (doc/seq_flow.md). It contains a power-down latch, a two-flop synchronizer on enable, a five-stage shift chain and a registered acquire flag. Every flop is a dfrtp with its asynchronous reset driven by the latch.

Enable low sets the latch at once. The latch drives bias_off high and bias_en low and holds every flop in reset. It is released only when enable is high and every flop reads reset, so bias_en rises within one gate delay of enable in a normal wake-up. The synchronizer then shifts enable through the chain at 40 MHz. core_en rises two cycles after synchronization, acquire is high for the first cycle of core_en (ACQUIRE_CYCLES = 1), and ready rises five cycles after synchronization. tune follows code, except during acquire, when it is 4'b1111.

The latch is a combinational loop by intent. Yosys therefore reports it, and the resets that it drives, as logic loops, and `make seq-lint` accepts those warnings and no others. The latch has no defined state at power-up, so enable must be low while the supply comes up.

Synthesis gives 18 logic cells against a budget of 25: eight dfrtp_1, two or4_1, four or2_1, and one each of nand2_1, o21ai_1, inv_1 and nor2b_1. The nand2_1 and the o21ai_1 form the latch. The routed netlist adds 14 port buffers (buf_2), a buf_4 on the flops' reset net and three clkbuf_8 of the clock tree, 36 cells in all.

## 2. Ports

The ports are listed below. The buses appear as separate pins (code0 to code3, tune0 to tune3) in the SPICE views.

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz clock, may be stopped in power-down |
| enable | input | asynchronous, high wakes the macro, low powers it down at once |
| code[3:0] | input | static tuning code |
| bias_en | output | bias enable, the inverse of bias_off |
| bias_off | output | high in power-down, drives the power-down switches |
| core_en | output | enables the tails and the tuning DAC |
| acquire | output | high for the first cycle of core_en |
| ready | output | high once the wake-up has finished |
| tune[3:0] | output | code, or 4'b1111 during acquire |

Two views share these ports. wake_seq_cosim (netlist/wake_seq_cosim.spice) runs the RTL in ngspice's d_cosim with Icarus and has no supply pins. Its inputs switch at half of the deck's `vdd` parameter and its outputs swing from 0 to `vdd` with 100 ps edges. The deck must define the d_cosim model `wake_seq_vvp` with the path of build/seq/wake_seq.vvp and delay=10p, as the file's header shows. wake_seq_routed (build/seq/wake_seq_routed.spice) is the flow's routed netlist (6_final.v) as kit cells at transistor level, written by scripts/seq_spice.py, and adds vdd and vss after tune3. It has no wire parasitics. The net on every flop's RESET_B is named flop_reset so that benches can probe it.

## 3. Timing

The wake-up times below are measured from enable crossing half supply to each output crossing half supply. The first column comes from `make seq-cosim` (RTL in d_cosim, enable 1 ns before a clock edge, or 1 ns after one where stated). The second comes from the glitch bench (Section 4), in which the routed netlist as kit cells at transistor level (through buf_2 into 100 fF) wakes again after a 1 ns glitch that ends 21.1 ns before a clock edge, at ss_cold and ff_hot.

| Event | RTL, d_cosim | Routed cells, ss_cold and ff_hot | Requirement |
|---|---|---|---|
| bias_en rises | 0.07 ns | | at once |
| core_en rises | 76.1 ns, 99.1 ns late | 97.6 and 96.8 ns | 75 to 100 ns |
| acquire rises | 76.1 ns | | with core_en |
| acquire falls | 101.1 ns | | one cycle later |
| ready rises | 151.1 ns, 174.1 ns late | 172.6 and 171.8 ns | 150 to 175 ns, limit 200 ns |
| bias_en falls after enable falls | 0.07 ns | | at once |
| ready falls after enable falls | 0.07 ns | | at once |

The same run reads tune as 15 during acquire and as 5 one cycle later with code 0101.

## 4. Enable glitches

A low pulse of enable that fires the power-down switches must also reset every flop, or ready can stay high while the bias recovers. The latch guarantees this, because once it is set it holds the flops' reset until all of them read reset. A pulse too short to set the latch does not reach the flops' reset line at all. Both outcomes pass. A pass requires either no pulse above half supply at bias_off and none below half supply on the flops' reset line, with ready and core_en high to the end of the run, or ready and core_en falling within 10 ns and a new wake-up inside the windows of Section 3 (with 1 to 2 ns allowed for the buffers). A runt on the reset line fails even when no output moves, because a pulse under the flops' minimum width can clear some flops and not others.

The glitch bench of sign-off (benches/glitch.sp, row glitch_failures) runs the routed netlist as kit cells at transistor level with ready high, and starts the glitch at 205 ns, 2.95 ns after a rising clock edge, while the flops' masters hold their data. Enable has 20 ps edges and the width is taken at half supply. bias_off is measured after a buf_2 into 100 fF, and the reset width on the flops' reset net (flop_reset). The row holds ss_cold and ff_hot, where the cells' delays differ most. The table below comes from `signoff sim signoff/enkwad.toml glitch --corner ss_cold` and `--corner ff_hot` at commit ee3930f (routed netlist as kit cells, schematic view), and the glitch bench of the CI run at that commit printed the same lines. Each corner takes about 3 minutes of CPU.

| Width (ns) | ss_cold bias_off (ns) | ss_cold reset (ns) | ss_cold result | ff_hot bias_off (ns) | ff_hot reset (ns) | ff_hot result |
|---|---|---|---|---|---|---|
| 0.05 | none | none | untouched | none | none | untouched |
| 0.08 | none | none | untouched | none | none | untouched |
| 0.1 | none | none | untouched | 0.45 | 0.63 | reset |
| 0.15 | none | none | untouched | 0.45 | 0.66 | reset |
| 0.2 | none | none | untouched | 0.47 | 0.65 | reset |
| 0.25 | 1.36 | 1.72 | reset | 0.44 | 0.63 | reset |
| 0.3 | 1.21 | 1.59 | reset | 0.43 | 0.63 | reset |
| 0.5 | 1.22 | 1.58 | reset | 0.48 | 0.65 | reset |
| 1 | 1.34 | 1.69 | reset | 0.81 | 0.98 | reset |
| 5 | 4.54 | 4.91 | reset | 4.81 | 4.98 | reset |

All 20 cases pass. Every reset that reaches the flops lasts at least 1.58 ns at ss_cold and 0.58 ns at ff_hot, against Liberty minimum widths of 0.53 ns (ss, -40 C, 1.60 V) and 0.24 ns (ff, -40 C, 1.95 V), and the latch threshold lies between 0.2 and 0.25 ns at ss_cold and between 0.08 and 0.1 ns at ff_hot. The flow's timing checks the same pulse on every flop's RESET_B with the loop's delay (doc/seq_flow.md, Section 4.1).

The planted fault tests/faults/seq_latch_hold.patch removes the latch's hold term, so power_down follows enable alone. On a patched copy run through the flow, the same bench gave 3 failures at ss_cold and 2 at ff_hot: pulses of 0.2 to 0.3 ns at ss_cold and 0.1 to 0.15 ns at ff_hot reached the flops' reset line as runts of 0.06 to 0.26 ns, under the Liberty minimum, and left every output untouched. Wider pulses reset every flop.

## 5. Power-down current

`make seq-leak` on the routed netlist of commit 3cd083d gives 8.3 nA from vdd for its 36 cells (idd_na = 8.29) at ff, 1.98 V and 85 C, with enable low and the clock stopped low. The synthesized netlist of 18 cells gave 3.2 nA, so the port, reset and clock buffers more than double it. The figure is the average of a transient from 100 to 200 ns on the kit cells at transistor level (schematic view). The budget is 1 uA for the sequencer and the interface cells. Note that the kit's cell netlists give no junction areas, so junction leakage is left out. The pdown bench of sign-off holds the whole macro with the same routed netlist to the powerdown_current row.

## 6. RTL testbench and reset test

### 6.1 Testbench

tb/wake_seq_tb.sv is a self-checking testbench for Icarus Verilog (`-g2012`) around the RTL with its default ACQUIRE_CYCLES. It drives a 40 MHz clock and moves enable and code at least 0.1 ns away from every clock edge. The outputs are read 1 ps after each input event, so no read races an edge. A reference model in the testbench counts the rising edges seen with enable high since enable was last low, and all nine output bits are compared with it after every input event. The model follows the wake-up table of the enkwad architecture (Section 6). core_en and acquire rise at edge 4, acquire falls at edge 5 and ready rises at edge 7. These are the two synchronizer cycles plus CORE_STAGE (2), plus CORE_STAGE and ACQUIRE_CYCLES (1), and plus READY_STAGE (5). tune is 15 during acquire and equals code otherwise, in power-down too.

The directed checks below are made on top of the model. Windows in ns are checked wherever the clock runs through the whole wake-up, and edge counts are checked in every case.

| Group | Cases | Checked |
|---|---|---|
| Wake-up | enable 1 ns before and 1 ns after a rising edge | bias_en at once, core_en and acquire rising at edge 4 and 75 to 100 ns, acquire falling at edge 5 and 100 to 125 ns, ready at edge 7 and 150 to 175 ns, each once |
| Power-down | codes 0 to 15 | every output at its power-down value, tune equal to code |
| Enable low in each state | 0 to 9 edges after enable, 1 ns and 13 ns after an edge | power-down 1 ps later with no clock edge between, then a complete wake-up |
| Glitches while running | 11 widths from 0.1 to 110 ns, 4 phases from 0.7 to 23.6 ns after an edge | either no output moves, or power-down during the pulse and a complete wake-up from its end |
| Glitches in the wake-up | 4 widths from 0.1 to 63.3 ns, 4 phases, after edges 1, 3 and 5 | as for glitches while running |
| Clock stopped | after edges 1 to 7 (low after odd edges, high after even ones), and while running, low and high | outputs held for 300 ns, enable low still powering down at once, the sequence resuming at the right edge when the clock restarts |
| Code pins | 16 codes while running, 16 changes within one acquisition at each enable phase | tune following code after acquisition and held at 15 during it |

Because the RTL has no delays, every low pulse of enable sets the latch, and every glitch case takes the reset path. The latch threshold of the kit cells is covered by Section 4. The testbench prints `failures = N` from its final block only and adds a failure there if the last test was not reached, so a run that stops early cannot pass. A watchdog ends the run at 100 us, against the 54.5 us that the tests take.

### 6.2 Reset test

The power-down latch has no start state of its own, so enable must be low while vdd comes up (doc/design_review.rst, R12). tb/wake_seq_reset_tb.sv starts a separate sequencer for each power-up case below. Every net starts at X as in Icarus, the drivers start at time 0 with code 4'b1010, and the nine output bits of each case are read at 300 ns. Every case is judged, and unknown_outputs counts the unknown bits of all six.

| Case | Unknown output bits |
|---|---|
| enable low, clock running | 0 |
| enable low, clock stopped low | 0 |
| enable low, clock stopped high | 0 |
| enable high, clock running | 2 (bias_en, bias_off) |
| enable high, clock stopped low | 7 (all but tune[1] and tune[3]) |
| enable high, clock stopped high | 7 (all but tune[1] and tune[3]) |

With enable high the latch's loop holds X for good, because only enable low sets it. With the clock running the flops shift enable in, and their outputs become known, while power_down stays X. The three cases with enable high lie outside the operating conditions, and giving them a defined state needs a power-on reset, which the kit's cell library lacks and the macro does not contain. The row sequencer_reset therefore reads 16 and stands in signoff/pending.

### 6.3 Results

The figures below come from the seq_rtl bench of the CI run at commit ee3930f, on the RTL. The seq_rtl bench (benches/seq_rtl.py) compiles both testbenches into the run folder and runs them with vvp in 0.3 s of CPU. `make seq-rtl` runs the same script into build/seq/rtl.

| Figure | Value | Row |
|---|---|---|
| failures | 0 of 7113 checks | sequencer_bench, at most 0 |
| unknown_outputs | 16, all with enable high at power-up | sequencer_reset, at most 0, pending |

The planted fault tests/faults/seq_ready_early.patch sets READY_STAGE to 4. With it the testbench reports 546 failures, every one of them on ready, which then rises at edge 6 (126 ns after enable in the early phase). The same count came from a patched copy through benches/seq_rtl.py and from the fault's own run under `signoff run signoff/enkwad.toml --only faults`, in which sequencer_bench read 546 at tt. That run was stopped during its clean reference run of every row. The faults check of the CI run at commit 9818593 passed with every planted fault caught.

## 7. Build and benches

The make targets below build the views and run the benches from the project root.

| Target | Action |
|---|---|
| seq | build/seq/wake_seq.vvp for d_cosim, and build/seq/wake_seq_routed.spice from the stock flow's routed netlist (build/seq/flow) |
| seq-lint | Icarus and Yosys lint, failing on any warning other than the latch loops |
| seq-rtl | benches/seq_rtl.py, the Icarus testbench and reset test of Section 6 |
| seq-cosim | benches/blocks/seq_cosim.sp, wake-up and power-down timing in d_cosim |
| seq-glitch | the glitch bench (benches/glitch.sp) at ss_cold and ff_hot through `signoff sim`, one line a case and a failure count |
| seq-leak | benches/blocks/seq_leak.sp, power-down current at ff, 1.98 V and 85 C |
| seq-flow | benches/seq_flow.py, the stock OpenROAD flow into build/flow, with its violations and slack (doc/seq_flow.md) |
| wake-diagram | signoff/wake/enkwad_wake_timing.toml and scripts/plot_wake.py, the timing diagram of Section 8 |
| wake-clock | the wake bench of signoff/enkwad.toml at 36 MHz at four corners and at 50 MHz at tt (Sections 9 and 10) |

## 8. Wake-up timing diagram

The diagram below shows one wake-up of the whole macro at tt and code 0, with enable 1 ns before a clock edge. It comes from `make wake-diagram` at commit 3a1052e, one ngspice run with the sequencer as RTL in d_cosim, the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. The target runs signoff/wake/enkwad_wake_timing.toml at tt, whose bench is scripts/plot_wake.py. The script writes its own copy of benches/wake.sp on sign-off's header and netlist for tt, which also saves the sequencer's outputs inside seq_macro (xdut.clk, xdut.bias_en, xdut.core_en, xdut.acquire). It then draws doc/plots/wake_timing.png from the waveform, which stays in build/wake/timing. The rising clock edges are numbered from the first one that samples enable high. I and Q are the differential buffer outputs into the mixer loads.

![wake-up timing](plots/wake_timing.png)

The times below are read from the same run, from enable to each output, both at half supply. They agree with the RTL column of Section 3. The run took 89 s of CPU.

| Event | Clock edge | Time from enable (ns) |
|---|---|---|
| bias_en rises | none | 0.066 |
| core_en and acquire rise | 4 | 76.064 |
| acquire falls | 5 | 101.067 |
| ready rises | 7 | 151.066 |

## 9. Slowest clock

### 9.1 Cycles from enable to ready

Enable releases the latch at once, so bias_en does not wait for the clock. The first rising edge that samples enable high (edge 1) sets sync[0], edge 2 sets sync[1], and edges 3 to 7 shift the bit through stage[1] to stage[5]. core_en is stage[2] and rises at edge 4. ready is stage[5] (READY_STAGE) and rises at edge 7, six periods after edge 1. Edge 1 follows enable by up to one period, or slightly more when enable arrives inside the setup window of sync[0]. Ready therefore rises six to seven periods after enable, plus the output delay, and the worst enable phase takes seven periods.

Seven periods fit into the 200 ns of wake_time with a period of at most 28.57 ns, so the clock must run at 35.0 MHz or faster. The slow end of the range is set at 36 MHz (27.78 ns). Seven periods then take 194.46 ns, which leaves 5.54 ns for the output delay (0.07 ns in d_cosim) and the setup time of sync[0]. The same margin allows a 36 MHz clock to run about 2.8 % slow.

### 9.2 Runs at 36 MHz

`make wake-clock` runs the wake bench of signoff/enkwad.toml with `--at period_ns=27.78` at tt, ss_cold, ss_hot and ff_hot, at codes 0 and 15, each in both enable phases of benches/sweep.py. For a period other than 25 ns, sweep.py writes a copy of benches/fixture.spice into each run folder with the clock of seq_macro and the start of the noise moved to that period. It then runs the deck until 40 ns after ready in the later phase (259.46 ns). Without a period it writes the same decks as before on the committed fixture, so the CI run is unchanged (tests/test_sweep.py). The enable phases stay 1 ns before and 1 ns after the clock's first edge at 25 ns, so the later phase takes seven periods less 1 ns.

The results are listed below, from the run at commit 3a1052e with the sequencer as RTL in d_cosim, the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. The ready figures are given for the early and the late phase.

| Corner | Code | t_ready_ns, early (ns) | t_ready_ns, late (ns) | ready_q_lag_deg | ready_f_err_pct | ready_amp_err_pct |
|---|---|---|---|---|---|---|
| tt | 0 | 167.746 | 193.526 | 90.97, 90.97 | 0.0002, 0.0000 | 0.046, 0.022 |
| tt | 15 | 167.746 | 193.526 | 90.28, 90.27 | 0.0006, 0.0008 | 0.007, 0.005 |
| ss_cold | 0 | 167.742 | 193.522 | 90.95, 90.95 | 0.0010, 0.0006 | 0.056, 0.040 |
| ss_cold | 15 | 167.742 | 193.522 | 90.24, 90.24 | 0.0020, 0.0015 | 0.028, 0.021 |
| ss_hot | 0 | 167.743 | 193.523 | 90.89, 90.90 | 0.0019, 0.0013 | 0.029, 0.022 |
| ss_hot | 15 | 167.743 | 193.523 | 90.30, 90.30 | 0.0020, 0.0017 | 0.041, 0.033 |
| ff_hot | 0 | 167.744 | 193.524 | 90.99, 90.99 | 0.0015, 0.0011 | 0.069, 0.047 |
| ff_hot | 15 | 167.744 | 193.524 | 90.30, 90.30 | 0.0020, 0.0014 | 0.033, 0.024 |

The worst figure of each row is compared with its limit below. Every row is met at every corner and code.

| Row | Worst | Where | Limit | Status |
|---|---|---|---|---|
| wake_time | 193.526 ns | tt, late phase | at most 200 ns | met |
| ready_sequence | 90.99 deg | ff_hot, code 0 | 45 to 135 deg | met |
| ready_frequency | 0.0020 % | ss_cold, ss_hot and ff_hot, code 15 | at most 1 % | met |
| ready_amplitude | 0.069 % | ff_hot, code 0 | at most 10 % | met |

With enable just after a clock edge in place of 1 ns after it, wake_time would reach about 194.5 ns. The ready figures stay below those of the CI run at 40 MHz (0.0026 % and 0.091 %). The 16 runs took 63.6 to 85.1 s of CPU each, and the whole target, with the runs of Section 10, 11 min 46 s of wall time with two ngspice at a time.

## 10. Fastest clock

The fastest clock is bounded by the analog settling, which shortens with the period, and by the port budgets of the flow's constraints.

At a period T, the bias gets at least 3T from bias_en to core_en (enable just before an edge), acquisition lasts T, and ready follows the end of acquisition by 2T. The enkwad architecture budgets these stages at 75, 25 and 50 ns for 40 MHz. The settling figures of bias_dist's gate lines come from its block bench, with 100 fF on ngate, and do not bound the macro's line, which settles more slowly (doc/bias_dist.md, Section 1), so no bound on the clock is drawn from them. The wake rows hold at 40 MHz at every corner (wake bench of the CI run at commit ee3930f, extracted). At 50 MHz the bias gets 60 ns, acquisition 20 ns and the settling before ready 40 ns. Note that the static benches and the forced-mode test keep their own 25 ns acquisition, so they do not cover the shorter one.

In the flow's timing at 25 ns the worst register-to-register setup slack is over 23 ns (doc/seq_flow.md), so the flops and the stage chain would run far faster. The clocked port paths are timed against budgets fixed in ns, a 5 ns input delay on code and a 15 ns output delay on core_en, acquire, ready and tune, with 0.2 ns of setup uncertainty. The tightest of them is code to tune, with 3.739 ns of setup slack at the slow corner (`make seq-flow` at commit 3a1052e, build/flow/timing/slow/setup.txt), and every path from a flop to an output has more. With the budgets unchanged the constraints hold down to a period of 21.26 ns (47.0 MHz). The enable paths through the latch are bounded in ns and do not depend on the clock. A 50 MHz clock therefore needs the SDC's period and port budgets scaled to 20 ns and the flow rerun. That run was not made.

`make wake-clock` also runs the wake bench at tt with `--at period_ns=20`, codes 0 and 15, at the same commit and with the same views as Section 9.2. The results are listed below, for the early and the late phase.

| Code | t_ready_ns, early (ns) | t_ready_ns, late (ns) | ready_q_lag_deg | ready_f_err_pct | ready_amp_err_pct |
|---|---|---|---|---|---|
| 0 | 121.066 | 139.066 | 90.97, 90.97 | 0.0003, 0.0004 | 0.073, 0.055 |
| 15 | 121.066 | 139.066 | 90.27, 90.27 | 0.0011, 0.0010 | 0.008, 0.008 |

Every wake row is met at tt with a wide margin, and the runs took 53.7 to 58.9 s of CPU each. The datasheet therefore specifies 36 to 40 MHz. The slow end is simulated at four corners, and 40 MHz is simulated at four corners in CI and timed by the flow. A clock up to 50 MHz is simulated at tt only, rests on the bias budget above, and needs the flow's budgets scaled.
