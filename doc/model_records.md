# Model records

## 1 Runs

The records below come from `make records` at commit d725db6, which runs `signoff sim signoff/lo_doubler.toml records --corner typ,slow,fast,cold -j 4 --out build/records`. That commit holds the buffer13 emitter bypass, the VB26 replica of three instances at 1.06 mA and the 0.42 nH LO inductors. The LO inductors were moved to 0.41 nH after this run, for the trim range at a corner crossing, and the records were not run again, so their figures are those of the 0.42 nH node. The records bench fits the Verilog-A model at each corner from the same block runs as the model bench, buffer26's delay and lag included from its driven wake-up run, picks the code with the model's own trim search, and then runs the model over every trim code, over the input level, and over two trains of EN bursts. The transistor chain, with the doubler core from its extracted layout and the other leaves from their schematics, was run at -8 and -2 dBm and on the shorter burst train as a check. The cold run took 58 min of CPU time on one core. The runs at typ, slow and fast reached the bench's 60 minute time-out while the model was on the second burst train, with the machine at a load of 8 to 12, so signoff took no figures from them. Their code and level records below are the lines that the bench printed before the time-out, and their check-train figures were read from the run's own waveforms of that train (record_check.txt and record_check_transistors.txt) with the bench's train function. The run folders hold record_codes.csv and record_levels.csv, and at cold record_trains.csv, from which `doc/plots.py` draws the trim plot of the datasheet.

## 2 Trim codes

The model's LO amplitude at each code is listed in mV in the following table, with the corner's code from the model's search.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 149.1 | 63.8 | 286.8 | 139.7 |
| 1 | 170.3 | 73.3 | 324.4 | 160.7 |
| 2 | 194.6 | 84.3 | 366.3 | 185.1 |
| 3 | 215.1 | 93.8 | 400.1 | 206.1 |
| 4 | 238.7 | 104.8 | 437.5 | 230.5 |
| 5 | 258.4 | 114.3 | 467.3 | 251.3 |
| 6 | 281.0 | 125.3 | 499.9 | 275.7 |
| 7 | 299.7 | 134.8 | 525.3 | 296.3 |
| code picked | 7 | 7 | 1 | 7 |

The specification's 250 to 350 mV is reached at codes 5 to 7 at typ and cold and at codes 0 and 1 at fast. Slow gives at most 134.8 mV at code 7, so the amplitude row stays unmet there.

## 3 Input level

The LO amplitude at the picked code against the available power per differential port is listed in mV in the following table. The transistor chain was run at the two ends.

| level | typ | slow | fast | cold |
|---|---|---|---|---|
| -8 dBm, model | 151.9 | 67.8 | 165.1 | 148.5 |
| -8 dBm, transistors | 149.2 | 68.1 | 162.7 | 145.0 |
| -7 dBm, model | 190.8 | 85.3 | 207.2 | 187.0 |
| -6 dBm, model | 239.4 | 107.2 | 259.6 | 235.4 |
| -5 dBm, model | 299.7 | 134.8 | 324.4 | 296.3 |
| -4 dBm, model | 374.0 | 169.2 | 403.8 | 373.0 |
| -3 dBm, model | 464.6 | 212.2 | 499.3 | 469.6 |
| -2 dBm, model | 572.8 | 265.3 | 611.9 | 591.2 |
| -2 dBm, transistors | 542.3 | 249.7 | 572.1 | 503.4 |
| model error at -8 and -2 dBm (dB) | 0.16, 0.48 | -0.04, 0.53 | 0.13, 0.58 | 0.21, 1.40 |

At -8 dBm the model is within 0.21 dB of the transistors. At -2 dBm the transistors compress more than the model at every corner, by 0.48 to 0.58 dB at typ, slow and fast and by 1.40 dB at cold. The cold figure is a failure of the model at the top of the input range, beyond the 1 dB that the specification asks of it at the nominal level, and the errors above 0.5 dB at slow and fast are misses as well. The model follows the square law of the core, 2 dB of output per dB of input, with the compression of buffer26 only. Before the buffer13 emitter bypass the same record gave at most 0.19 dB at -2 dBm, and 0.58 dB at cold (commit e72f7dd), so the extra 3.6 dB of buffer13 gain is the likely cause, but the compressing block was not isolated. At the nominal -5 dBm the model bench gives 0.11, 0.09, 0.05 and 0.46 dB at typ, slow, fast and cold (`signoff sim signoff/lo_doubler.toml model --corner CORNER` at commit d725db6).

## 4 Burst trains

The train named check runs three bursts of 12 ns with EN low for 3 ns and then 10 ns, on the model and on the transistor chain. The train named gaps runs six bursts of 20 ns on the model only, with gaps of 1, 2, 5, 10 and 20 ns, and finished at cold only. The wake-up of each burst is taken as in the chain bench, from its own rising edge to the end of the burst, and its amplitude over the last two nanoseconds before EN falls. The wake-up times are listed in ns in the following table.

| train and burst | typ | slow | fast | cold |
|---|---|---|---|---|
| check 1, model | 6.85 | 8.81 | 5.38 | 9.73 |
| check 1, transistors | 6.62 | 8.62 | 5.23 | 9.58 |
| check 2 (3 ns off), model | 5.15 | 5.81 | 4.54 | 6.65 |
| check 2 (3 ns off), transistors | 4.50 | 4.73 | 4.19 | 5.73 |
| check 3 (10 ns off), model | 6.77 | 8.54 | 5.38 | 9.42 |
| check 3 (10 ns off), transistors | 6.54 | 8.23 | 5.23 | 9.15 |
| gaps 1, model | not run | not run | not run | 9.88 |
| gaps 2 (1 ns off), model | not run | not run | not run | 1.69 |
| gaps 3 (2 ns off), model | not run | not run | not run | 2.31 |
| gaps 4 (5 ns off), model | not run | not run | not run | 7.62 |
| gaps 5 (10 ns off), model | not run | not run | not run | 9.50 |
| gaps 6 (20 ns off), model | not run | not run | not run | 9.85 |

The model is longer than the transistors in every burst of the check train, by 0.15 to 0.31 ns for a full wake-up and by 0.35 to 1.08 ns after the 3 ns gap. With buffer26's lag now fitted to its output, the full wake-up is 0.15 ns longer than the transistors' at cold, against 0.38 ns in the records of commit e72f7dd. After a gap of 20 ns the model wakes as from power-down. The model's amplitude of each burst stays within 0.5 % of its steady level at typ, slow and fast. At cold the first and third 12 ns bursts end 2.3 and 2.6 ns after the model's wake-up and lie 3.0 and 2.2 % low.
