# Model

## 1. Design

The model (enkwad/model.py) gives the frequency, the quadrature error from stray coupling and the phase noise of the macro at any code, from parameters that block benches measure at each corner. It implements three relations of the reference design, An X-Band Transformer-Coupled Varactor-Less Quadrature Current-Controlled Oscillator in 0.18 um SiGe BiCMOS Technology: the tank frequency with Leff = Lp + alpha M (Section II.A, equations 1 to 7), the phase error from mismatch and stray coupling (Section II.B, equation 11) and the quadrature phase noise (Section II.B, equation 12). The command bench benches/model.py runs the block benches, builds the parameter file, solves the model and compares it with the macro at codes 0, 5, 10 and 15.

## 2. Equations

Each tank is the primary of a 1:1 transformer, Lp in series with a fixed r_p, across C. The tuning pair drives a current r times the gm pair's fundamental into the secondary, lagging quadrature by theta. The frequency follows the winding equation

    u^2 = 1 + b u - 1 / (g Q0^2),   u = f / f0,   g = 1 + k r sin(theta),   b = k r cos(theta) / (g Q0)

with f0 = 1 / (2 pi sqrt(Lp C)) and Q0 = 2 pi f0 Lp / r_p, and the amplitude across one tank is A = g Lp Icore / (r_p C), g times its value without coupling. C, r_p, k and theta are read at the operating frequency, and the pairs' currents at the operating amplitude, so the equation is solved together with its parameters until frequency and amplitude settle to 1e-9. The tank's Q at the operating frequency is u Q0.

The phase error of equation 11 is phi_e = Q epsilon / (2 m^2) + k' Q / m with m = k r. The stray term k' Q / m is the mean. The mismatch epsilon is taken as the fractional mismatch of the two tanks' resonance, 2 (f_I - f_Q) / f, which the tanks' capacitors and the I to Q mismatch of their currents set:

    f_I - f_Q = (df / d ln r) (d ln Itune - d ln Icore) + (df / d ln I) d ln Icore - (f / 2) d ln C

where each d ln is the logarithm of the I value over the Q value in one mismatch sample. The model gives the mean and three sigma of phi_e over the samples at codes 0 and 15, at tt.

The phase noise of equation 12 is

    L = (kT / C) (w / Q) ((1 + m^2) / 2) (1 / w_m^2) (1 + (1 + m) F) / A^2

at the offset w_m = 2 pi x 1 MHz. The 1 in the last factor is the tank's own loss, and the coupling pairs enter through m, so F is the noise of the gm pair alone over 4kT G.

Two more terms come from the current sources. Noise in r moves the frequency as a varactor's control line does. With S_r the relative noise density of r, the frequency noise is S_f = (df / d ln r)^2 S_r, and L_r = S_f / (2 f_m^2) is added to L. The model takes df / d ln r from its own solution, with the tuning current alone scaled by 1 +- 0.1 %. The noise common to Icore and Itune, mostly the gate line's, cancels in r but not in the frequency. With S_c its relative density, L_c = (df / d ln I)^2 S_c / (2 f_m^2) is added as well, where df / d ln I is the slope with both currents moved together. The phase noise is the sum L + L_r + L_c.

The common slope is measured on the macro at each corner and code, by a second static run with the reference 5 % higher, (f(1.05 Iref) - f(Iref)) / ln 1.05. The model cannot give it. The currents move the frequency mainly through the amplitude dependence of the devices' capacitance and the harmonics, which the pair tables at four swings and pure cosines do not resolve. At tt the model's own slope (both currents scaled in the solved model) is -70 to +65 MHz per unit of ln I across the codes, against +11 to +31 MHz measured on the macro (`signoff sim signoff/enkwad.toml model --corner tt` at commit 75c6973, df_dlni_model_codeN_mhz against df_dlni_codeN_mhz).

## 3. Parameters

The parameters of each corner are written to model_parameters.json in the bench's run folder. The block benches are plain ngspice decks in benches/blocks, run through $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells as sign-off chooses them). Each parameter and the bench that makes it are listed below.

| Parameter | Meaning | Bench |
|---|---|---|
| Lp, r_p | bare primary winding at each frequency | model_tank.sp, a copy of the transformer with its capacitances scaled to zero |
| C, G | the rest of the tank's admittance, 1/Z_pp - 1/(r_p + j w Lp), from 1.9 to 3.1 GHz | model_tank.sp, .ac of tank I with tank_cap, the buffer and mixer loads, the transformer's winding capacitances and the routing of netlist/enkwad_core.spice |
| k, its phase | H Z_w / (j w Lp), where H = Z_ps / Z_pp is the primary voltage per unit secondary current over that per unit primary current | model_tank.sp, the same tank with the secondary driven |
| k' | stray coupling of the two primaries | model_tank.sp, the bare transformer pair |
| Icore, gm pair load | in-phase and quadrature fundamental of the gm pair's terminal currents against the tank voltage | model_pairs.sp, .tran with a cosine on the tank nodes, tail from tail_mirror |
| r, theta | fundamental of the current the tuning pair delivers into the secondary, and its lag behind the drive | model_pairs.sp, .tran with the drive on the gates and the pair's own tank on a transformer primary, so that the drains see the secondary's swing, tail from tune_dac at the code |
| gate load | fundamental of the tuning pair's gate currents, which load the other tank | model_pairs.sp |
| DC currents | tail and DAC output currents at codes 0, 5, 10 and 15 | model_dac.sp, .op of bias_dist, tail_mirror and tune_dac into their pairs |
| S_r | .noise at 1 MHz of ln(Itune) - ln(Icore), in which the gate line's noise cancels | model_dac.sp, the same circuit, default solver |
| S_c | the correlated part of the .noise of ln(Itune) and ln(Icore) at 1 MHz, (S_tune + S_core - S_r) / 2 | model_dac.sp |
| df / d ln I | slope of the frequency with both currents, the reference moved 5 % | static_short.sp at each code, twice |
| F | the gm pair's noise current, weighted by its phase sensitivity, over 4kT r_p C / Lp; the rest of the noise across the tank is printed beside it (noise_rest) | model_noise.sp, .noise of the tank with the other tank's tuning-pair gates, and of the gm pair held at eight phases of a quarter period |
| mismatch samples | I and Q tail currents, DAC outputs at codes 0 and 15 and tank capacitors, 30 samples at tt | model_match.sp, with the corner's header copied with the kit's mismatch switch on and seeds 1 to 30 |

The gm pair and both tuning-pair ports are left out of the .ac tank, since model_pairs.sp measures them at their swing, so nothing is counted twice. The pair bench runs at swings of 0.5, 0.75, 1.0 and 1.25 V and at 2.2 and 2.75 GHz. The model interpolates the pairs' currents, which saturate with the swing, linearly in swing and frequency. A parallel loss G is carried as G (w Lp)^2 added to r_p. The gm pair's quadrature current and the gate load add to C. The phase of k adds to the lag. The pair's noise at phase phi of a cosine swing is weighted by sin^2(phi), the square of the phase sensitivity, over its mean of 1/2. model_dac.sp checks that a lone res_high_po_2p85 gives sqrt(4kT/R) in .noise, and the bench stops if it does not.

## 4. Results

The figures below come from `signoff sim signoff/enkwad.toml model --corner C --out /tmp/h_model/run3_C` for each corner, at commit a4db0a8. The CI run at commit 9818593, after the bias input was redesigned (doc/bias_dist.md), gives the figures of the datasheet (doc/datasheet.md, Section 8): a worst frequency error of 1.00 % (ss_cold, code 15) and a worst phase noise of -101.0 dBc/Hz (ff_hot, code 15). Model figures are model, from block benches on the extracted gm pair, tuning pair and tail mirror with the other leaves as schematics. Macro figures are benches/static.sp on the same netlists, read by enkwad/measure.py from 46 to 58 ns. The frequencies at each code are listed below.

| Corner | Code 0 model / macro (GHz) | Code 5 | Code 10 | Code 15 | f_err_pct |
|---|---|---|---|---|---|
| tt | 2.3321 / 2.3303 | 2.4499 / 2.4525 | 2.5449 / 2.5594 | 2.6178 / 2.6383 | 0.778 |
| ss_cold | 2.2598 / 2.2588 | 2.3738 / 2.3778 | 2.4649 / 2.4787 | 2.5285 / 2.5554 | 1.052 |
| ss_hot | 2.2556 / 2.2545 | 2.3625 / 2.3665 | 2.4395 / 2.4517 | 2.4979 / 2.5102 | 0.497 |
| ff_hot | 2.3998 / 2.3986 | 2.5216 / 2.5235 | 2.6254 / 2.6352 | 2.7070 / 2.7183 | 0.415 |

The model stays within 2 % of the macro at every corner and code. It reads low at the top of the band, by up to 1.05 % at ss_cold and code 15, and within 0.1 % at code 0.

The phase noise at 1 MHz is a model estimate from transistor .noise, not a simulation of the running oscillator. It is listed below per code, in dBc/Hz, with the noise of r in brackets.

| Corner | Code 0 | Code 5 | Code 10 | Code 15 | pn_1mhz_dbc |
|---|---|---|---|---|---|
| tt | -111.3 (-113.2) | -106.0 (-107.5) | -103.6 (-105.4) | -102.2 (-104.5) | -102.2 |
| ss_cold | -110.9 (-113.0) | -105.9 (-107.5) | -103.5 (-105.4) | -102.4 (-104.9) | -102.4 |
| ss_hot | -111.7 (-114.7) | -107.2 (-109.8) | -105.1 (-108.1) | -103.4 (-106.7) | -103.4 |
| ff_hot | -110.9 (-112.7) | -105.2 (-106.6) | -102.5 (-104.1) | -100.8 (-102.8) | -100.8 |

The -100 dBc/Hz row is met at every corner, with 0.8 dB to spare at ff_hot and code 15. The -110 dBc/Hz stretch goal is missed above code 0. At tt the noise factor F is 3.3 to 3.7, mostly the tail's white noise, which leaves the pair on one side or the other at every phase. The relative noise of r is 2.6e-8 per root hertz at code 15 (tt), against the 1.4e-8 that would hold its term 6 dB under the limit, and it comes from the units' own noise, since the gate line's share cancels to within about 19 dB. Each run also prints the operating amplitude, r, theta, F and both noise terms per code.

### 4.1 On the 12 nH tank with the complete estimate

The CI run at commit 9c02425 (clean clone, drawn leaves extracted), with the degeneration of every gate-line unit doubled (doc/failures.md, entry 35), gives the figures below at code 15, the worst code at every corner, in dBc/Hz. The tank term is equation 12 with F of the gm pair alone, r the noise of r and common the noise common to both currents.

| Corner | Tank | r | Common | Sum | f_err_pct |
|---|---|---|---|---|---|
| tt | -107.08 | -107.49 | -116.55 | -104.02 | 0.754 |
| ss_cold | -108.48 | -109.44 | -139.20 | -105.92 | 1.439 |
| ss_hot | -107.51 | -109.10 | -137.92 | -105.22 | 0.577 |
| ff_hot | -105.96 | -105.47 | -110.13 | -101.98 | 0.435 |

The sum meets the specification's -100 dBc/Hz and the budget's -101.2 dBc/Hz at every corner, and every term meets its budget (tank -106, r -104, common -109.5 dBc/Hz) except the tank term at ff_hot, 0.04 dB over. The relative noise of r at code 15 is 1.52e-8 per root hertz at tt and 1.72e-8 at ff_hot.

The model's quadrature error at tt in the same run, beside the quad bench, is listed below in degrees.

| Code | Model mean | Model three sigma | Model mean and three sigma | Quad bench mean | Quad bench three sigma | Quad bench mean and three sigma |
|---|---|---|---|---|---|---|
| 0 | 1.80 | 1.94 | 3.74 | 1.01 | 0.38 | 1.39 |
| 15 | 0.36 | 0.08 | 0.44 | 0.28 | 0.24 | 0.52 |

The first cut of the 12 nH core, before the degeneration was doubled, gave the figures below in the CI run at commit b00e887.

| Corner | Tank | r | Common | Sum | f_err_pct |
|---|---|---|---|---|---|
| tt | -106.82 | -103.32 | -120.60 | -101.66 | 0.756 |
| ss_cold | -107.98 | -105.05 | -119.32 | -103.16 | 1.140 |
| ss_hot | -107.11 | -106.26 | -114.70 | -103.33 | 0.500 |
| ff_hot | -105.74 | -101.78 | -110.75 | -99.93 | 0.444 |

The sum misses the specification's -100 dBc/Hz at ff_hot by 0.07 dB and the budget's -101.2 dBc/Hz at ff_hot and tt. The r term is over its -104 dBc/Hz budget at tt and ff_hot, and the tank term over -106 at ff_hot by 0.26 dB. The common term meets its -109.5 dBc/Hz budget at every corner.

The model's quadrature error at tt, beside the quad bench of the same run, is listed below in degrees. The model's mean is its stray term k' Q / m.

| Code | Model mean | Model three sigma | Model mean and three sigma | Quad bench mean | Quad bench three sigma | Quad bench mean and three sigma |
|---|---|---|---|---|---|---|
| 0 | 1.80 | 2.20 | 4.00 | 1.02 | 0.82 | 1.84 |
| 15 | 0.37 | 0.13 | 0.50 | 0.28 | 0.21 | 0.49 |

The model overstates the spread at code 0 by a factor of about 2.7 and the mean by 0.8 degrees, and follows the bench at code 15. The tanks' detuning by the currents, which grows as 1 / m^2, dominates the model at code 0. Taking epsilon as 2 (f_I - f_Q) / f may overstate how much of the detuning becomes phase error, and the relation was not adjusted to the bench.

## 5. Macro window

The macro runs are the bench's main cost, so they use benches/static_short.sp, which stops at 58 ns instead of 80 ns, and the meter reads 46 to 58 ns instead of 55 to 80 ns, 6 ns after acquisition ends at 40 ns. The steps and quad benches use the same deck and window. With the time step fixed at 5 ps, a shorter run follows the same path as the long one up to its end. The windows were compared on the waveforms of `signoff sim signoff/enkwad.toml band --corner tt` at commit a2274be, as listed below.

| Window | Code 0 | Code 15 |
|---|---|---|
| 55 to 80 ns (band bench) | 2.33034 GHz | 2.63832 GHz |
| 46 to 58 ns | -0.0010 % | -0.0001 % |
| 48 to 62 ns | +0.0035 % | 0.0000 % |
| 44 to 56 ns | -0.0066 % | -0.0001 % |

Each 58 ns run took 40.5 to 46.6 s of CPU in the runs of Section 4, four at a time. The whole bench took 298 to 335 s of CPU a corner, of which the pair benches took about 140 s. The pair bench now integrates five periods after three instead of eight after four, at 100 points a period instead of 200. At tt every printed figure moved by at most 0.02 % in frequency and 0.01 dB in phase noise (f_err_pct 0.784 against 0.778, `signoff sim signoff/enkwad.toml model --corner tt` before and after the change), the pair benches took 62 s instead of 133 s and the bench 287 s instead of 375 s.

## 6. Planted fault

tests/faults/dac_floor_degeneration.patch labels the sources of the DAC's four floor units in each output vss, so the units lose their degeneration resistors while the tail and code units keep theirs. The floor then sinks 2.58 mA instead of 0.76 mA at tt, and the gate line's noise no longer cancels in r. Sign-off plants it, rebuilds the cell netlists with make cells and expects spec:phase_noise to fail. In `signoff run signoff/enkwad.toml --only faults` at commit a20c9e4 the planted copy gave the phase noise below, while the model still followed the macro within 0.84 %. That run was stopped during its clean baseline of the whole specification. The faults check of the CI run at commit 9818593 passed with every planted fault caught (3 of 3). With the filtered gate line the fault moves the phase noise less, since the line's noise that it lets into r is four times lower. `signoff sim signoff/enkwad.toml model` on a planted copy of the circuits of commit fb4bf7d gave -101.02 dBc/Hz at ss_hot, which the row does not catch, and -96.21 dBc/Hz at ff_hot (code 15: r -99.3, common -101.0 dBc/Hz), which it does, so the fault is still caught at one corner. With the degeneration of every unit doubled (doc/failures.md, entry 35), the undegenerated floor sinks 4.35 mA instead of 0.82 mA at ff_hot, and `signoff sim signoff/enkwad.toml model --corner ff_hot` on a planted copy of commit 603fc4c (drawn leaves extracted, model) gave -96.54 dBc/Hz at code 5 (r -101.4, common -99.4 dBc/Hz) against -102.28 dBc/Hz on the clean circuits; the other corners were not run on the planted copy.

| Corner | pn_1mhz_dbc | f_err_pct |
|---|---|---|
| tt | -96.83 | 0.525 |
| ss_cold | -99.54 | 0.838 |
| ss_hot | -100.04 | 0.313 |
| ff_hot | -97.27 | 0.261 |

## 7. What the model leaves out

The model leaves out the following effects.

- Mismatch other than the tanks' detuning. Mismatch of the gm and tuning pairs' phase and of the transformers is not sampled, and the quadrature row is held by the quad bench.
- Harmonics. The pairs are driven with pure cosines, both tanks at the same amplitude and exactly in quadrature.
- The tail's noise near twice the frequency and the up-conversion of flicker noise other than through r. The white noise of the pairs is weighted by a phase sensitivity of sin(phi), not a simulated one.
- The tuning pairs' own switching noise in the secondaries, and the noise of the other tank reaching this one.
- Any frequency dependence of the pairs beyond a straight line between 2.2 and 2.75 GHz, and of their currents beyond straight lines between the four swings.
- The noise of r is taken as quasi-static, with the fundamentals following the DC currents in proportion.
