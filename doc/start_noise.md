# Start-up noise

## 1. Design

The oscillator starts from the noise of its own devices, but transient analysis has no device noise. Each tank of the transient benches is therefore driven by a seeded Gaussian current across its nodes, with a new draw every 20 ps and linear interpolation between draws. A draw sigma of in / sqrt(2 * 20 ps) gives the one-sided density in; the interpolation's sinc squared response is 0.99 at 2.8 GHz. Draws were 10 ps apart until each breakpoint of the sources cost ngspice about five steps: on one 58 ns run of benches/static_short.sp at ff_hot, code 15 (scratch copy of the quad bench's deck on the netlists of `signoff sim signoff/enkwad.toml wake --corner ff_hot` at commit 2abc078, drawn leaves extracted), 20 ps draws took 33.6 s of CPU against 40.5 s and 14634 time points against 17634, and moved the frequency by 1.2 kHz and the lag by 0.0001 degrees. The I and Q tanks have independent seeds, so the density of one tank holds only the noise of that tank's own devices.

## 2. Method

The density is taken by `make tank-noise`, which runs `ngspice -b benches/blocks/tank_noise.sp` from the repository root on the schematic netlists (build/cells from `make cells`) at tt, 1.8 V and 27 C. The enables are DC levels through sky130_fd_sc_hd__buf_1 cells, with bias_en and core_en high, bias_off low, acquire low and code 8, so the .noise runs at the DC operating point of a core that has just been enabled. The I tail current and the tank levels are printed, and make fails unless they match the design.

A 1 A current across ip and in gives the tank impedance |Z| in an .ac run and is the input of the .noise. The output noise across ip and in at 2.4 GHz is split by generator, and each part is divided by |Z|. The tank's own density counts the gm pair, the transformer windings and the tuning pair on the I secondary. The noise of tank Q reaches ip and in through the tuning coupling and is listed apart, since the Q tank's seeded source already carries it. A lone res_high_po_0p69 in the same deck gives sqrt(4kT/R) in .noise, so the kit's poly resistors are noisy.

## 3. Results

The figures below were printed by `make tank-noise` (schematic, tt) and by a copy of the deck with code 15 and acquire high, at commit d2bdd7b. The copy was made with `sed -e 's/^\.param code    = 8$/.param code    = 15/' -e 's/^\.param acquire = 0$/.param acquire = 1/' benches/blocks/tank_noise.sp`. Both runs used the 12 nH transformer model with 0.69 pF from primary to secondary at each end, and tank_cap as two halves of 6.67 um. Each run takes about 5 s of CPU time.

| Figure | Name printed | Code 8, acquire low | Code 15, acquire high |
|---|---|---|---|
| Tail current of tank I | op_tail_ma | 1.183 mA | 1.183 mA |
| Tank common mode | op_tank_cm_v | 1.793 V | 1.793 V |
| Tank impedance at 2.4 GHz | tank_z_ohm | 141.5 ohm | 128.8 ohm |
| Own density of tank I | tank_in_pa_rthz | 14.3 pA/rtHz | 14.7 pA/rtHz |
| Tank Q noise referred to tank I | tank_in_coupled_pa_rthz | 22.1 pA/rtHz | 24.6 pA/rtHz |
| Bias, buffers and loads | tank_in_rest_pa_rthz | 0.5 pA/rtHz | 0.5 pA/rtHz |
| All noise referred to tank I | tank_in_total_pa_rthz | 26.4 pA/rtHz | 28.7 pA/rtHz |
| Share of the tuning-pair gate network resistors | poly_share_pct | 27.2 % | 28.1 % |
| Poly resistor noise over sqrt(4kT/R) | poly_noise_ratio | 1.000 | 1.000 |
| Draw sigma for 10 ps draws (the deck now prints it for 20 ps draws, 1/sqrt(2) of this) | sigma_ua | 3.21 uA | 3.30 uA |

The own density replaces the earlier estimate of 6 pA/rtHz, which counted only 4kTG with a noise factor of 2. In a scratch copy of the deck swept from 2.2 to 2.8 GHz at code 8, with the earlier gate network of the tuning pairs, it stayed between 15.0 and 16.1 pA/rtHz, so a white source is a fair model. The total across ip and in would count tank Q's noise twice and is not used for the seeds. The transient benches inject the noise from 5 ns before core_en for 20 ns, so most of it falls within acquire, and the acquire figure applies.

The seeded sources use 14.8 pA/rtHz, the acquire figure of the same deck with tank_cap halves of 6.6 um, which scripts/start_noise.py writes into benches/start_noise.spice as a draw sigma of 3.31 uA. The final halves of 6.67 um give 14.75 pA/rtHz, 0.4 % less. The 10 nH tank of commit 4b956d9 gave 14.8 pA/rtHz in the same run, so the 15.7 pA/rtHz used until then came from an earlier gate network of the tuning pairs.
