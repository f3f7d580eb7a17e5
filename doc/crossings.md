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

The figures below come from `make crossings` at commit 7e6a0db, on the 12 nH tank with the filtered gate line, with the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. Every wake run gave ready at 174.06 ns (the late enable phase) and a lag of 90.16 to 91.03 degrees over the first ten periods after ready. Frequency and amplitude after ready were within 0.135 % and 0.352 % of their final values, both at ss_cold_rclow, code 15, where the tone below disturbed the start.

| Crossing | Code 0 (GHz) | Code 15 (GHz) | Smallest buffer amplitude (mV) | Largest other tone (dB down) |
|---|---|---|---|---|
| ff_lowv | 2.369 | 2.708 | 753.9 | 61.2 |
| ff_cold | 2.388 | 2.789 | 782.9 | 58.6 |
| ss_cold_rclow | 2.388 | 2.790 | 747.6 | 21.8 |
| ss_hot_rclow | 2.375 | 2.695 | 769.5 | 58.9 |
| ff_hot_rchigh | 2.234 | 2.539 | 734.4 | 58.7 |
| Limit | at most 2.38 | at least 2.50 | at least 400 | at least 30 |

Code 0 is above its limit at ff_cold and ss_cold_rclow, by up to 0.35 %, where low capacitors meet a high supply or cold devices. The four locked corners hold it (2.371 GHz at ff_hot). The tone at ss_cold_rclow, code 15, was the 12 nH secondary's common-mode oscillation near 6.1 GHz, mixed with the carrier. The centre-tap resistors of tune_pair were lengthened to about 80 ohm (doc/failures.md, entry 34), and `signoff sim signoff/enkwad_checks.toml tone --corner ss_cold_rclow` at commit fb4bf7d then gave 2.388 and 2.782 GHz, 748.8 mV and every other tone at least 59.6 dB down. The other crossings and the wake runs were not repeated with the longer tap resistors.

## 3. Run on the 10 nH tank

The run at commit 8bc6c06, on the 10 nH tank, gave the figures below. Every wake run gave ready at 174.06 ns, a lag of 90.22 to 91.26 degrees and frequency and amplitude within 0.0005 % and 0.006 % of their final values.

| Crossing | Code 0 (GHz) | Code 15 (GHz) | Smallest buffer amplitude (mV) | Largest other tone (dB down) |
|---|---|---|---|---|
| ff_lowv | 2.397 | 2.709 | 640.7 | 64.0 |
| ff_cold | 2.411 | 2.787 | 664.3 | 59.9 |
| ss_cold_rclow | 2.409 | 2.745 | 603.2 | 60.7 |
| ss_hot_rclow | 2.402 | 2.686 | 656.8 | 66.9 |
| ff_hot_rchigh | 2.251 | 2.541 | 609.4 | 57.3 |

## 4. Earlier run

The first crossing run, at commit 7910dd7 on the schematic before the leaves were drawn, put a 3.91 GHz tone 25.4 dB under the carrier at ss_cold_rclow, code 15, against the 30 dB of single_tone. With the drawn leaves and the smaller gate resistors it rose to 17 dB under the carrier. The 50 ohm secondary tap resistor of tune_pair now damps it (doc/failures.md, entry 21), and the table above shows it at least 57 dB down at every crossing. The case is kept as a corner of signoff/enkwad_checks.toml, where single_tone_crossing and forced_mode run in CI.
