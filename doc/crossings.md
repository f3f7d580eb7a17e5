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

The figures below come from `make crossings` at commit 603fc4c, on the 12 nH tank with the filtered gate line, the 80 ohm centre taps and the doubled degeneration of doc/failures.md, entry 35, with the gm pairs, tuning pairs and tail mirrors extracted and the other leaves as schematics. Every wake run gave ready at 174.06 ns (the late enable phase) and a lag of 90.18 to 91.03 degrees over the first ten periods after ready. Frequency and amplitude after ready were within 0.0098 % and 0.071 % of their final values, both at ss_cold_rclow.

| Crossing | Code 0 (GHz) | Code 15 (GHz) | Smallest buffer amplitude (mV) | Largest other tone (dB down) |
|---|---|---|---|---|
| ff_lowv | 2.368 | 2.716 | 706.9 | 61.6 |
| ff_cold | 2.388 | 2.803 | 778.4 | 59.3 |
| ss_cold_rclow | 2.387 | 2.803 | 697.5 | 59.4 |
| ss_hot_rclow | 2.373 | 2.691 | 699.1 | 59.2 |
| ff_hot_rchigh | 2.234 | 2.552 | 724.2 | 62.8 |
| Limit | at most 2.38 | at least 2.50 | at least 400 | at least 30 |

Code 0 is above its limit at ff_cold and ss_cold_rclow, by up to 0.32 %, where low capacitors meet a high supply or cold devices; the run ended SIGNOFF FAIL on that row alone. The four locked corners hold it (2.371 GHz at ff_hot). Code 0 is set by the tank and the floor current, which the doubled degeneration did not move, and pulling it under 2.38 GHz at these crossings would take code 15 under 2.50 GHz at ss_hot (doc/failures.md, entry 29).

The run at commit 7e6a0db, before the centre-tap resistors of tune_pair were lengthened to about 80 ohm (doc/failures.md, entry 34), put a tone of the 12 nH secondary's common-mode oscillation near 6.1 GHz 21.8 dB under the carrier at ss_cold_rclow, code 15, with code 0 at 2.388 GHz at ff_cold and ss_cold_rclow. The run above shows every other tone at least 59.2 dB down.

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
