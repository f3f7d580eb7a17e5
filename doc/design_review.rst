=============
Design review
=============

1. Findings
===========

The plan was read before design work by reviewers who had no part in it, in three rounds, and each finding was worked as a concrete failing case. The table below gives each finding with its severity, the fix carried by the design, and the bench, make target or row that covers it. A fix marked open is not yet in the design, and its rows stand in signoff/pending with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both quadrature modes see the same tank conductance, so a parasitic lag of about 3 degrees picks the mode with Q leading I near 3.07 GHz.
     - Serious
     - The macro runs in the mode that lowers Leff, with Q lagging I and the frequency rising with the code. Acquisition raises the coupling lag during the first clock of core_en (to about 12 degrees on the drawn tuning pairs at tt, from about 7 while running).
     - Every start from noise (macro, band, steps, quad, wake), since the meter's signed lag fails a wrong-mode start. make mode-test and make mode-seeds at tt (doc/modes.md).
   * - R2
     - The kit's MIM moves +13.3 % and -12.4 % between corners, which put code 15 below 2.50 GHz at the slow corners.
     - Serious
     - tank_cap is 11 x 11 um, about 250 fF. The model bench's tank capacitance with the pairs' loads is about 490 fF at tt, so the MIM is about half of the tank, over the plan's 45 %, and its spread alone moves the band by about 3 %. The band is budgeted with the kit's spread.
     - code0_frequency and code15_frequency at the four corners, and make crossings (doc/crossings.md). Code 0 is still above 2.38 GHz at ff_hot, 2.399 GHz on the drawn core (open).
   * - R3
     - Separate gate lines for the tails and the DAC give a relative noise of r = Itune / Icore of 6.1e-8 per root hertz and about -96.6 dBc/Hz at 1 MHz.
     - Serious
     - The tails and the DAC units sit on the one degenerated gate line ngate, so the reference's and the mirrors' noise cancels in r.
     - phase_noise from the model, with the noise of r from transistor .noise: -101.0 dBc/Hz at ff_hot, code 15, in CI. The gate line's noise cancels in r to within about 19 dB, and the planted DAC floor fault, whose floor units leave the shared degeneration, is caught by this row.
   * - R4
     - A tank law with Q taken at 2.45 GHz put code 0 2.4 % high against the exact winding relation.
     - Serious
     - The model takes Q at the oscillation frequency and keeps the (r_p / omega Lp)^2 term.
     - model_frequency at codes 0, 5, 10 and 15 at the four corners: at most 1.00 % in CI.
   * - R5
     - An open ibias pin in power-down is pulled below vss by the reference sink, and about 49 uA flows from vdd.
     - Serious
     - An nfet in bias_dist clamps ibias to vss in power-down.
     - powerdown_current at ff_hot, with the bench's reference sink running.
   * - R6
     - A 0.4 ns low pulse of enable fires the power-down switches but is shorter than the flops' reset width, so ready stays high.
     - Minor
     - Enable is filtered before the switches and the flops, and the latch of R9 holds reset.
     - make seq-glitch (kit cells as transistors, tt and ss), and sequencer_bench, whose Icarus testbench sends low pulses of enable from 0.1 to 110 ns at several phases and requires either no change or a full reset and a new wake-up.
   * - R7
     - A running coupling lag of 15 degrees multiplies the amplitude by g = 1 + k r sin(theta), which narrows the band to about 2.32 GHz at code 15 at the slow corners.
     - Serious
     - The running lag is the pairs' own with a small series gate resistor, about 7 degrees on the drawn tuning pairs at tt, and the larger lag of the bridged capacitors is switched in only during acquisition. The drawn cell's wiring raised the running lag to 11 degrees at first, and the gate resistors were cut from 269 to 152 ohm to restore the band's top end (doc/failures.md, entry 20).
     - The band rows and code_step on the extracted leaves, and benches/blocks/tune_lag.sp on the extracted tuning pair. doc/failures.md, entry 2, holds the first scratch runs.
   * - R8
     - With hard-limited pairs the Q-leading mode is stable where m sin(theta) < 1/3, so codes 0 to 3 keep a wrong start.
     - Serious
     - During acquisition the DAC is forced to code 15 and the gate lag is switched in (about 12 degrees on the drawn tuning pairs at tt), which leaves only the intended mode growing.
     - make mode-test (forced Q-leading start at codes 0, 8 and 15, tt), make mode-seeds (0 wrong-mode starts of 60, extracted), and forced_mode in signoff/enkwad_checks.toml at codes 0 and 15 at every corner and at ss_cold_rclow.
   * - R9
     - A delay-and-gate enable filter passes a pulse just above its threshold as one too short to reset the flops.
     - Serious
     - A latch of kit cells holds power-down and reset until every flop reads reset.
     - make seq-glitch sweeps pulse widths around the threshold with the kit cells as transistors at tt and ss.
   * - R10
     - The acquisition shunt pfets of tune_pair sit on tank nodes that swing above vdd, beyond the kit's device ratings, with forward-biased source junctions.
     - Serious
     - The lag capacitors of tune_pair hang from the gates, and the acquisition switch bridges their lower plates, which are held at the tail level and stay within the supply (doc/tuning_pair.md).
     - benches/blocks/tune_lag.sp shows the running and acquisition lags at three corners. make device-voltages reports the peak terminal voltages and junction bias of every core device during a wake-up at code 15 at ff_hot, ff_cold and ss_cold (doc/device_voltages.md).
   * - R11
     - The transformer model puts half of the 5.3 pF winding overlap at each end, which narrows the band and leaves a 3.8 GHz tone 10 dB below the carrier at ss_cold, code 15.
     - Serious
     - The model puts a sixth of the overlap at each end, the energy-equivalent share. The remaining tone came from a common-mode oscillation of the secondaries near 6.4 GHz, which a 50 ohm resistor in each secondary centre tap damps at every corner and crossing (doc/tuning_pair.md).
     - single_tone in signoff/enkwad.toml holds every other tone 30 dB below the carrier at codes 0 and 15 at every corner, and single_tone_crossing in signoff/enkwad_checks.toml at the ss_cold_rclow crossing.
   * - R12
     - With enable high while vdd comes up, the power-down latch can start released with flops set.
     - Moderate
     - Enable must be low while vdd comes up, as the datasheet's port table states (doc/datasheet.md, doc/sequencer.md).
     - sequencer_reset, the Icarus reset test, which starts with enable low while every net is unknown and counts the unknown output bits after reset (0). With enable high from the start it prints 9 unknown bits for information, and no row judges that case.

2. Review of the first landing
==============================

The first landing was run on a clean clone and at every corner on the schematic. Its findings are listed below with the change that answers each and the check that covers it. Items marked open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 36 28

   * - Item
     - Finding
     - Change
     - Covered by
   * - 0.1
     - The planted tuning-polarity fault was caught, but its pending row was still listed, so sign-off failed.
     - The row is removed. The fault stays as a [[fault]] entry, now on code15_frequency, whose band runs are shorter than the macro run.
     - The faults check of signoff/enkwad.toml in .ci/run.
   * - 0.2
     - Every row held at all corners stopped before simulating, because the leaf cells had no schematic view in the configuration.
     - [library] names the xschem netlists as the schematic, and the drawn leaves name their layouts, so every corner row runs in CI.
     - Every corner row of signoff/enkwad.toml in .ci/run.
   * - 0.3
     - signoff/pending and the README gave no figures, and the README's first command failed on a fresh clone.
     - Met rows are removed from signoff/pending, every unmet row gives its best figure, and `make run` builds what it needs and runs the macro at tt.
     - .ci/run on a clean clone, which prints signoff/pending; the README's results table.
   * - 0.4
     - A 400 ns macro run took 12 minutes and the steps deck 21, for about 280 CPU-minutes in all.
     - The sequencer benches end 40 ns after the later ready, steps and band run one ngspice a code in parallel, and the start-up noise runs only around core_en. The time step stays at 5 ps, the largest that agrees with a 5 ps run (doc/failures.md, entry 10).
     - The simulation times that .ci/run prints (scripts/run_times.py), recorded in the README.
   * - 0.5
     - Code 0 is above 2.38 GHz at tt and ff_hot.
     - Open after three recorded attempts (doc/failures.md, entries 12, 15 and 16). The band's top end on the drawn core was restored by a smaller gate resistor in the tuning pairs and larger DAC code units (entry 20).
     - code0_frequency and code15_frequency at the four corners, make band-plot.
   * - 0.6
     - The transformer model put half of the overlap at each end, which narrowed the band and left a second tone at ss_cold, code 15.
     - The model uses a sixth at each end, the energy-equivalent share. The tone that remained, 16 dB down, is removed by damping the secondaries' common mode.
     - single_tone in signoff/enkwad.toml at the four corners, single_tone_crossing in signoff/enkwad_checks.toml, and make crossings at the crossings (doc/crossings.md).
   * - 0.7
     - The meter accepted a pair that was not frequency-locked and an oscillation that stopped in its window.
     - The meter rejects a steady drift of the Q lag across the window and an oscillation whose crossings or swing do not reach the window's end.
     - tests/test_measure.py.
   * - 0.8
     - The wake bench ran enable 1 ns before a clock edge only.
     - The wake bench runs enable 1 ns before and 1 ns after an edge and prints the worse of the two.
     - The wake rows of signoff/enkwad.toml at the four corners.
   * - 0.9
     - The acquisition shunts of tune_pair sit on tank nodes above vdd (R10).
     - The switched part of the lag is on the lower plates of the lag capacitors, within the supply. The peak device voltages are reported at ff_hot, ff_cold and ss_cold (doc/device_voltages.md).
     - make device-voltages (signoff/volts/enkwad_volts.toml).

3. Review of the drawn core and of the 12 nH change
===================================================

The drawn core of the third release was read and run as a design review, and the change to a 12 nH transformer was read by one more reviewer with nothing simulated. Each finding is listed below with the fix carried by the design and the run that covers it. The sequencer's hazards and the datasheet (R19 to R21 and R23) are not yet answered, and are marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The phase noise left out the current noise common to Icore and Itune, which cancels in r but not in the frequency. Counted, ff_hot, code 15 gave -99.91 dBc/Hz on the 10 nH core, over the -100 limit.
     - Serious
     - The model adds the common term, with df / d ln I measured on the macro by a second static run at 5 % more reference at each code and corner, and prints the tank, r and common terms and their sum per code. The gate line is filtered to make the common term fit its budget.
     - phase_noise at the four corners in CI (model bench).
   * - R14
     - The noise factor counted the tank's own noise, which equation 12 counts again as its 1.
     - Minor
     - F is the gm pair's noise alone. The rest of the noise across the tank is printed beside it (noise_rest_codeN).
     - phase_noise; tests/test_model.py.
   * - R15
     - The model's mismatch term was never used.
     - Serious
     - The tanks' fractional mismatch comes from 30 mismatch samples of the tail mirror, the DAC outputs and the tank capacitors (benches/blocks/model_match.sp), and the model prints the mean and three sigma of equation 11 at codes 0 and 15, tt, beside the quad bench (doc/model.md).
     - The model bench at tt in CI (quad_model_*), against quadrature_error.
   * - R16
     - bias_dist, tune_dac, sf_buffer and tank_cap carried no wire loads, and the MIM's bottom plate was left out.
     - Serious
     - Per-net wire estimates with their basis in the four schematics, and tank_cap as two anti-parallel halves with each bottom plate and strap on its own node.
     - code0_frequency and code15_frequency at the four corners.
   * - R17
     - The mixer-gate load's channels were held at 0.9 V, above the buffer's output level, so the switches never conducted.
     - Serious
     - The channels follow a low-passed copy of the output level less the Vgs of a diode-connected nfet_01v8, so the switches conduct for about half of each period.
     - buffer_amplitude at the four corners.
   * - R18
     - Seven of the eight tap islands of tune_pair reached vss only through the substrate.
     - Serious
     - Every tap is strapped in metal. gm_pair and tail_mirror were read the same way and need no change. The tail of tune_pair was over the metal2 DC figure and was widened (doc/failures.md, entry 26).
     - tests/test_tap_straps.py on every drawn leaf, with a planted unstrapped tune_pair; make density (doc/layout.md).
   * - R19
     - The sequencer's latch hold term is never exercised in CI.
     - Serious
     - The glitch sweep is the sign-off bench glitch (benches/glitch.sp) on the routed netlist at ss_cold and ff_hot, and a runt on the flops' reset line now fails a case even when no output moves. The flow's timing adds a second OpenSTA session (flow/wake_seq/pulse.tcl) that carries the latch's loop delay to every flop's RESET_B and checks the Liberty minimum pulse width (doc/seq_flow.md, Section 4.1).
     - glitch_failures (0 of 10 widths at each corner) and the planted fault seq_latch_hold, which removes the hold term (3 failures at ss_cold and 2 at ff_hot); reset_pulse_violations within flow_violations.
   * - R20
     - The reset test counts the unknown outputs of a case that it does not judge.
     - Serious
     - The reset test judges its six cases, three with enable high at power-up, and counts every unknown bit. Enable high at power-up has no defined state without a power-on reset, which the macro does not contain, so the row reads 16 and stays listed (doc/sequencer.md, Section 6.2).
     - sequencer_reset, in signoff/pending with its count.
   * - R21
     - The analog benches simulate a sequencer that was never routed.
     - Moderate
     - `make seq` runs the stock flow and turns its routed netlist (36 cells with the port, reset and clock buffers) into the kit-cell view of the pdown, glitch and seq-leak benches. The seq_flow bench runs the kit's KLayout DRC (sky130A_mr.drc) on the routed GDS and counts its markers in the violations, and compares Magic's extraction with the routed netlist in netgen. The first DRC run found an m3.6 marker where a port's wire ended short of the edge, because the platform's layer map put the port shapes on the pin purpose alone. The design's own map (flow/wake_seq/gds.map) draws them on metal too (doc/seq_flow.md, Section 6).
     - powerdown_current, glitch_failures, flow_violations (klayout_drc_violations) and flow_lvs.
   * - R22
     - The DAC's code inverters overshoot the 1.98 V supply on their edges.
     - Moderate
     - See Section 3.1.
     - make device-voltages (doc/device_voltages.md).
   * - R23
     - The datasheet lacks what an integrator reads first.
     - Moderate
     - doc/datasheet.md gives pins with their levels, absolute maximum ratings, recommended operating conditions with the kit's 1.95 V rating against the specification's 1.98 V, a numbered table of electrical characteristics written from one CI run by scripts/datasheet_table.py, the clock range of 36 to 40 MHz, the reference current's range, compliance and sensitivity, and a wake-up timing diagram with numbered clock edges. The README keeps a short table and takes its runtimes from the same CI run.
     - The CI run named in the datasheet (make datasheet-table, make run-plots), make wake-diagram and make wake-clock (doc/sequencer.md, Sections 8 to 10), make iref-sweep (doc/bias_dist.md, Section 7). The 200-sample and crossing runs (make mismatch-200 at d47cb7c, make crossings at 603fc4c) hold the present analog circuits, which have not changed since.
   * - R24
     - The band's scratch runs kept the 10 nH winding capacitances.
     - Serious
     - scripts/xfmr_model.py chooses the 12 nH winding of least plate capacitance (six turns of a 12 um track, 335 um outer diameter) and recomputes every capacitance. tank_cap was sized after the band was rerun on it (doc/transformer.md, doc/failures.md entries 27 to 29).
     - make xfmr-check; code0_frequency and code15_frequency at the four corners.
   * - R25
     - The phase-noise term budgets did not add up to the stated total.
     - Serious
     - Tank -106, r -104 and common -109.5 dBc/Hz, adding to -101.2, each printed per code by the model bench.
     - phase_noise (the sum).
   * - R26
     - The stray coupling grows with the coil.
     - Minor
     - k' is computed from coil size and spacing, and the coils are placed 442 um apart, centre to centre, for k' = 0.00199.
     - make xfmr-check, the model bench's k' from model_tank.sp.
   * - R27
     - A gate-line filter settles long after ready.
     - Minor
     - See Section 3.1.
     - The wake rows.
   * - R28
     - Documents gave the 100 fF block bench's gate-line settling for the macro's line, and the code 9 power-down current as a maximum.
     - Minor
     - Both figures now name their bench and code.
     - The wake rows; powerdown_current.

3.1 Current sources
-------------------

The common term of R13 is answered by a low-pass on the shared gate line. A 500 kohm res_high_po_0p35 joins the master unit to the line, whose own gate load of about 2.7 pF puts the corner near 120 kHz. Two bypasses close the resistor from power-down until about 50 ns after acquire falls, driven by core_en and acquire alone, so the line settles through the master and recovers from the code change at the end of acquisition before the filter takes over. At ss_cold and ss_hot with a 40 MHz clock the line is still settling when core_en rises, and the wake rows hold with it so. The filter lowers the common noise at 1 MHz from 2.4e-7 to about 5.5e-8 per root hertz at every corner (doc/bias_dist.md, Section 5).

For R27, opening the bypass moves the line by about 1 mV, about 0.4 % of the currents, and that step decays with the filter's time constant of about 1.3 us (scratch runs of benches/static_short.sp extended to 120 ns, doc/bias_dist.md). The wake rows still read their final figures 40 ns after ready, well inside that time constant, since a run long enough to see the filter settle would exceed 5 minutes of CPU. The remaining drift is bounded by the step instead. With the common slopes of the model bench (at most about 71 MHz per unit of ln I, ff_hot, code 15, after the centre tap was damped) it moves the frequency by at most about 0.012 %, and it moves the amplitude by about 0.4 %, against the rows' 1 % and 10 %. This is an estimate from the step and the slopes, not a simulation of the settled filter.

For R22, each code pin of tune_dac now has a 29 kohm series resistor and each switch gate net a MIM decoupling capacitor, which slows the code edges. A scratch deck at ff, 1.98 V, -40 C brought the worst DAC gate net from 2.12 to 2.03 V. The remaining excess is the supply itself, which the specification sets above the kit's 1.95 V rating (doc/device_voltages.md).

The noise of r (R25's -104 dBc/Hz budget) was not met at ff_hot, code 15, on the first cut of the 12 nH core: -101.8 dBc/Hz for the r term in the CI run at commit b00e887. At code 15, 73 % of it came from the tail units and 20 % from the DAC units, 94 % of it flicker noise. Units of four times the gate area lowered it by about 4 dB but loaded the line to about 10 pF, which did not settle in the static benches' 15 ns before core_en at ss_cold (doc/failures.md, entry 31). A degenerated unit's flicker reaches its current as 2 vn / (Vov + 2 I R), so the degeneration of every unit on the line was doubled instead, from about 0.18 to 0.36 V at tt, which adds no gate capacitance; the tail mirror was redrawn with the longer resistors. In `signoff sim signoff/enkwad.toml model --corner ff_hot` (model, drawn leaves extracted) the r term at code 15 fell to -105.6 dBc/Hz and the sum to -102.3 dBc/Hz (doc/failures.md, entry 35), which meets R25's budget of every term at that corner. In the CI run at commit 9c02425 the sum was -101.98 dBc/Hz at ff_hot, code 15 (tank -105.96, r -105.47, common -110.13 dBc/Hz), and every planted fault was caught.
