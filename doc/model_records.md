# Model records

## 1 Runs

The records below come from `make records` at commit e72f7dd, which runs `signoff sim signoff/lo_doubler.toml records --corner typ,slow,fast,cold -j 4 --out build/records`. The records bench fits the Verilog-A model at each corner from the same block runs as the model bench, picks the code with the model's own trim search, and then runs the model over every trim code, over the input level, and over two trains of EN bursts. The transistor chain, with the doubler core from its extracted layout and the other leaves from their schematics, was run at -8 and -2 dBm and on the shorter burst train as a check. Each corner took about 34 min of CPU time on one core, most of it in the transistor runs. The run folders hold record_codes.csv, record_levels.csv and record_trains.csv, from which `doc/plots.py` draws the trim plot of the datasheet.

## 2 Trim codes

The model's LO amplitude at each code is listed in mV in the following table, with the corner's code from the model's search.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 101.0 | 45.6 | 182.7 | 92.6 |
| 1 | 116.4 | 52.7 | 209.0 | 107.3 |
| 2 | 134.2 | 61.1 | 238.7 | 124.6 |
| 3 | 149.5 | 68.4 | 263.2 | 139.7 |
| 4 | 167.3 | 77.1 | 290.8 | 157.5 |
| 5 | 182.4 | 84.6 | 313.1 | 172.9 |
| 6 | 200.0 | 93.6 | 337.8 | 191.2 |
| 7 | 214.6 | 101.4 | 357.1 | 206.9 |
| code picked | 7 | 7 | 4 | 7 |

Only fast reaches the specification's 250 to 350 mV, at codes 3 to 6. The amplitude row stays unmet at typ, slow and cold.

## 3 Input level

The LO amplitude at the picked code against the available power per differential port is listed in mV in the following table. The transistor chain was run at the two ends.

| level | typ | slow | fast | cold |
|---|---|---|---|---|
| -8 dBm, model | 108.5 | 50.8 | 147.8 | 103.9 |
| -8 dBm, transistors | 106.8 | 51.2 | 145.2 | 102.5 |
| -7 dBm, model | 136.3 | 64.0 | 185.5 | 130.7 |
| -6 dBm, model | 171.2 | 80.6 | 232.5 | 164.5 |
| -5 dBm, model | 214.7 | 101.4 | 290.8 | 206.9 |
| -4 dBm, model | 268.6 | 127.6 | 362.2 | 260.1 |
| -3 dBm, model | 334.8 | 160.5 | 448.7 | 326.6 |
| -2 dBm, model | 415.2 | 201.8 | 551.0 | 409.7 |
| -2 dBm, transistors | 421.8 | 197.4 | 557.2 | 383.2 |
| model error at -8 and -2 dBm (dB) | 0.13, -0.14 | -0.06, 0.19 | 0.15, -0.10 | 0.12, 0.58 |

The model's error against the transistors stays within 0.19 dB except at cold and -2 dBm, where the chain compresses by 0.58 dB more than the model. This is a miss of the model at the top of the input range, and it is within the 1 dB that the specification asks of the model at the nominal level. The compressing block was not isolated.

## 4 Burst trains

The train named check runs three bursts of 12 ns with EN low for 3 ns and then 10 ns, on the model and on the transistor chain. The train named gaps runs six bursts of 20 ns on the model only, with gaps of 1, 2, 5, 10 and 20 ns. The wake-up of each burst is taken as in the chain bench, from its own rising edge to the end of the burst, and its amplitude over the last two nanoseconds before EN falls. The wake-up times are listed in ns in the following table.

| train and burst | typ | slow | fast | cold |
|---|---|---|---|---|
| check 1, model | 6.50 | 8.42 | 5.15 | 9.46 |
| check 1, transistors | 6.12 | 8.08 | 4.85 | 9.08 |
| check 2 (3 ns off), model | 4.92 | 5.62 | 4.42 | 6.65 |
| check 2 (3 ns off), transistors | 4.27 | 4.62 | 3.96 | 5.58 |
| check 3 (10 ns off), model | 6.42 | 8.19 | 5.15 | 9.23 |
| check 3 (10 ns off), transistors | 6.08 | 7.77 | 4.85 | 8.81 |
| gaps 2 (1 ns off), model | 1.15 | 1.42 | 1.12 | 1.65 |
| gaps 3 (2 ns off), model | 2.96 | 2.08 | 3.35 | 2.62 |
| gaps 4 (5 ns off), model | 5.81 | 6.65 | 4.96 | 7.65 |
| gaps 5 (10 ns off), model | 6.42 | 8.15 | 5.15 | 9.27 |
| gaps 6 (20 ns off), model | 6.50 | 8.42 | 5.15 | 9.58 |

The model is longer than the transistors in every burst of the check train, by 0.3 to 0.4 ns for a full wake-up and by 0.5 to 1.1 ns after the 3 ns gap. After a gap of 20 ns the model wakes as from power-down. The amplitude of each burst stays within 0.3 % of the model's steady level once the burst is longer than its wake-up, except for the first and third 12 ns bursts at cold, which end about 2.5 ns after the model's wake-up and lie 2.2 and 1.7 % low.
