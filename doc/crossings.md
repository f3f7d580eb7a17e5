# Crossings of the corners

## 1. Runs

The specification's ranges allow crossings that the four sign-off corners do not hold: fast devices at the lowest supply, fast devices in the cold, and passives against the transistors. `make crossings` runs the macro's shortest benches at each crossing through signoff/crossings/enkwad_crossings.toml, outside CI. The band bench starts the whole macro at codes 0 and 15 and holds every leaf, and the wake bench wakes it with the sequencer at codes 0 and 15 at both enable phases. Slow devices at 1.62 V and -40 C with high passives are the locked ss_cold corner, which CI runs.

The crossings are listed below.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_lowv | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_cold_rclow | ss | 1.62 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_hot_rchigh | ff | 1.98 | 85 | high |

## 2. Results

The figures below come from `make crossings` at commit 8bc6c06, with the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. Every wake run gave ready at 174.06 ns (the late enable phase), a lag of 90.22 to 91.26 degrees over the first ten periods after ready, and frequency and amplitude within 0.0005 % and 0.006 % of their final values.

| Crossing | Code 0 (GHz) | Code 15 (GHz) | Smallest buffer amplitude (mV) | Largest other tone (dB down) |
|---|---|---|---|---|
| ff_lowv | 2.397 | 2.709 | 640.7 | 64.0 |
| ff_cold | 2.411 | 2.787 | 664.3 | 59.9 |
| ss_cold_rclow | 2.409 | 2.745 | 603.2 | 60.7 |
| ss_hot_rclow | 2.402 | 2.686 | 656.8 | 66.9 |
| ff_hot_rchigh | 2.251 | 2.541 | 609.4 | 57.3 |
| Limit | at most 2.38 | at least 2.50 | at least 400 | at least 30 |

Code 0 is above its limit wherever the capacitors are low, by up to 1.3 % at ff_cold, as at the locked ff_hot corner. code0_frequency stays in signoff/pending with that figure. Every other row is met at every crossing.

## 3. Earlier run

The first crossing run, at commit 7910dd7 on the schematic before the leaves were drawn, put a 3.91 GHz tone 25.4 dB under the carrier at ss_cold_rclow, code 15, against the 30 dB of single_tone. With the drawn leaves and the smaller gate resistors it rose to 17 dB under the carrier. The 50 ohm secondary tap resistor of tune_pair now damps it (doc/failures.md, entry 21), and the table above shows it at least 57 dB down at every crossing. The case is kept as a corner of signoff/enkwad_checks.toml, where single_tone_crossing and forced_mode run in CI.
