# Design failures

## 1. Tanks locked in phase instead of in quadrature

Driving both tuning pairs from the other tank with the same polarity locked the tanks in anti-phase (Q lag near 180 degrees, 3.5 V swing). The cause is the sign of the coupling loop. The I pair is now driven from tank Q straight and the Q pair from tank I crossed, which gives Q lagging I with the frequency rising with the tuning current (scratch core runs, tt, schematic). The tuning_polarity fault plants the old wiring.

## 2. Coupling lag narrows the band (second review, case 1)

With ideal tails at tt, 1.2 mA a tank, 0.8 to 4 mA of tuning current, a series gate resistance of 1, 400 and 800 ohm gave 2.245 to 2.578, 2.243 to 2.481 and 2.240 to 2.417 GHz, and the amplitude rose with the resistance. The lag removes loss from the running mode, as the case says. The running lag is therefore left to the pairs themselves, and the series resistance is switched in only during acquire.

## 3. Wrong mode stable at low tuning current (second review, case 2)

A 20 ns Q-leading injection at 2.1 GHz stayed in the wrong mode at 0.8 mA for every gate resistance, and at 4 mA with 1 ohm. It died out at 4 mA with 400 or 800 ohm. The fix is the acquire phase: for one clock after core_en the sequencer forces code 15 and the tuning pairs' pfet shunts open, then restores the code two cycles before ready.

## 4. Start-up noise stalled the time step

A trrandom current with 10 ps draws starting at 0 stopped the transient at the first digital edge (time step too small at 0.5 ns and 15 ns). The draws' breakpoints coincided with the 100 ps edges. The draws now start at 1.0037 ns and pass a 5 ps RC.

## 5. Reference sink out of saturation

A W = 4 um, L = 1 um bench sink sank only 46.5 uA with ibias at 0.3 V (tt). The fixture sink is now 40/1 um. At ss_cold bias_dist holds ibias at 23 mV, which no transistor sink can serve; bias_dist needs more input compliance (pending).

## 6. Sequencer and DAC block findings

The d_cosim default output delay of 1 ns made bias_en late (fixed with delay=10p). A series core_en switch in the DAC output left the units below their knee at ss, 1.62 V, -40 C, code 15 (core_en moved into the steering gates). The transformer's winding capacitance came out at 108 fF with 10 um tracks against a 150 fF budget (tracks widened to 16 um, 146 fF). Details are in doc/sequencer.md, doc/dac.md and doc/transformer.md.

## 7. wrdata time rounding

wrdata's default precision repeated time stamps, which the meter rejects as non-monotonic time. Benches set numdgt to 15.
