# Model records

## 1 Runs

The records below come from `make records` at commit 533e3da (the circuits of commit 6a843d0, with l26 = 0.41 nH), which runs `signoff sim signoff/lo_doubler.toml records --corner typ,slow,fast,cold -j 4 --out build/records`. The records bench fits the Verilog-A model at each corner from the same block runs as the model bench, picks the code with the model's own trim search, and then runs the model over every trim code, over the input level, and over two trains of EN bursts. The transistor chain, with the doubler core from its extracted layout and the other leaves from their schematics, was run at -8 and -2 dBm and on the shorter burst train as a check. Every corner ran to its end within the bench's 60 minute time-out, using 2639 to 2851 s of CPU time on one core with the machine at a load of about 8. The run folders hold record_codes.csv, record_levels.csv and record_trains.csv, from which `doc/plots.py` draws the trim plot of the datasheet.

The records of commit d725db6, with l26 = 0.42 nH and the former model bench, reached the time-out at typ, slow and fast, and are replaced by these.

## 2 Trim codes

The model's LO amplitude at each code is listed in mV in the following table, with the corner's code from the model's search.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 137.4 | 57.8 | 269.4 | 126.1 |
| 1 | 158.5 | 66.9 | 308.7 | 146.2 |
| 2 | 183.4 | 77.6 | 353.7 | 169.9 |
| 3 | 204.9 | 87.1 | 391.2 | 190.6 |
| 4 | 230.1 | 98.2 | 433.8 | 215.2 |
| 5 | 252.0 | 108.1 | 468.9 | 236.6 |
| 6 | 277.7 | 119.8 | 508.3 | 262.2 |
| 7 | 299.7 | 130.2 | 539.9 | 284.4 |
| code picked | 7 | 7 | 1 | 7 |

The specification's 250 to 350 mV is reached at codes 5 to 7 at typ, codes 6 and 7 at cold and codes 0 and 1 at fast. Slow gives at most 130.2 mV at code 7, so the amplitude row stays unmet there.

## 3 Input level

The LO amplitude at the picked code against the available power per differential port is listed in mV in the following table. The transistor chain was run at the two ends.

| level | typ | slow | fast | cold |
|---|---|---|---|---|
| -8 dBm, model | 151.5 | 65.2 | 156.7 | 143.7 |
| -8 dBm, transistors | 149.8 | 66.1 | 155.9 | 141.6 |
| -7 dBm, model | 190.4 | 82.1 | 196.8 | 180.6 |
| -6 dBm, model | 239.0 | 103.4 | 246.8 | 226.8 |
| -5 dBm, model | 299.7 | 130.2 | 308.7 | 284.4 |
| -4 dBm, model | 374.9 | 163.9 | 384.9 | 355.9 |
| -3 dBm, model | 467.3 | 206.3 | 477.4 | 443.8 |
| -2 dBm, model | 579.3 | 259.7 | 587.3 | 550.6 |
| -2 dBm, transistors | 544.8 | 243.1 | 558.9 | 488.7 |
| model error at -8 and -2 dBm (dB) | 0.09, 0.53 | -0.11, 0.57 | 0.05, 0.43 | 0.12, 1.04 |

At -8 dBm the model is within 0.12 dB of the transistors. At -2 dBm the transistors compress more than the model at every corner, by 0.43 to 0.57 dB at typ, slow and fast and by 1.04 dB at cold. The cold figure is a failure of the model at the top of the input range, beyond the 1 dB that the specification asks of it at the nominal level, and the errors above 0.5 dB at typ and slow are misses as well. The model follows the square law of the core, 2 dB of output per dB of input, with the compression of buffer26 only, and the compressing block was not isolated. At the nominal -5 dBm the model bench gives 0.05, 0.03, 0.10 and 0.37 dB at typ, slow, fast and cold (`make check` at commit b11a254).

## 4 Burst trains

The train named check runs three bursts of 12 ns with EN low for 3 ns and then 10 ns, on the model and on the transistor chain. The train named gaps runs six bursts of 20 ns on the model only, with gaps of 1, 2, 5, 10 and 20 ns. The wake-up of each burst is taken as in the chain bench, from its own rising edge to the end of the burst, and its amplitude over the last two nanoseconds before EN falls. The wake-up times are listed in ns in the following table.

| train and burst | typ | slow | fast | cold |
|---|---|---|---|---|
| check 1, model | 6.85 | 8.81 | 5.42 | 9.69 |
| check 1, transistors | 6.62 | 8.62 | 5.23 | 9.58 |
| check 2 (3 ns off), model | 5.12 | 5.73 | 4.58 | 6.62 |
| check 2 (3 ns off), transistors | 4.50 | 4.73 | 4.23 | 5.69 |
| check 3 (10 ns off), model | 6.81 | 8.50 | 5.42 | 9.42 |
| check 3 (10 ns off), transistors | 6.54 | 8.23 | 5.23 | 9.12 |
| gaps 1, model | 6.85 | 8.85 | 5.42 | 9.88 |
| gaps 2 (1 ns off), model | 1.27 | 1.50 | 1.08 | 1.69 |
| gaps 3 (2 ns off), model | 2.96 | 1.88 | 3.38 | 2.23 |
| gaps 4 (5 ns off), model | 6.08 | 6.77 | 5.15 | 7.54 |
| gaps 5 (10 ns off), model | 6.77 | 8.50 | 5.42 | 9.46 |
| gaps 6 (20 ns off), model | 6.85 | 8.85 | 5.42 | 9.85 |

The model is longer than the transistors in every burst of the check train, by 0.11 to 0.30 ns for a full wake-up and by 0.35 to 1.00 ns after the 3 ns gap. After a gap of 20 ns the model wakes as from power-down. The model's amplitude of each burst stays within 0.5 % of its steady level at typ, slow and fast. At cold the first and third 12 ns bursts lie 3.0 and 2.1 % low (275.8 and 278.3 mV against 284.4 mV), because they end 2.3 and 2.6 ns after the model's wake-up. A gap of 2 ns shortens the wake-up most at slow and cold, whose timers discharge more slowly while EN is low (reset_late of 3.04 and 3.07 ns against 2.16 and 1.56 ns at typ and fast in the model bench of `make check` at commit b11a254). The transistors were not run on the gaps train.
