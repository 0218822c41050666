# furrow-octave: quadrature LO frequency doubler on IHP SG13G2

furrow-octave turns differential I and Q at 13 GHz, from an off-chip synthesizer and hybrid, into a four-phase 26 GHz LO for the switch gates of a Gilbert upconverter in a 5G transmitter. It is built at transistor level on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V over -40 to 85 C. Its core is a symmetric, double-balanced, voltage-mode passive-mixer doubler of four sg13_lv switch quads (I·I, Q·Q, I·Q, Q·I), whose symmetry keeps the output in quadrature. It is duty-cycled between transmit bursts and wakes from an enable pin.

## 1 Block diagram

Each input pair is matched and buffered by a 13 GHz common-emitter stage, which drives both the gate and the signal ports of the core. Its emitters are bypassed at 13 GHz by one capacitor across the pair, which raises its swing where it counts twice, since the core's output goes as the product of its gate and signal swings. The I·I and Q·Q outputs are joined with crossed polarity (cos 2wt), and the I·Q and Q·I outputs in phase (sin 2wt). Two 26 GHz common-emitter stages restore the level for the upconverter. Each is an npn13G2 transconductor under an sg13_lv cascode whose segments steer its current between the LO load and the supply, which sets the 3-bit amplitude trim.

```
 IN_IP, IN_IN ─▶ buffer13 (I) ─┐ gate and signal   ┌─────────────────┐  tank  ┌─────────────┐
                               ├──────────────────▶│  doubler_core   │───────▶│ buffer26 (I)│──▶ LO_IP, LO_IN
 IN_QP, IN_QN ─▶ buffer13 (Q) ─┘                   │ II QQ  IQ QI    │───────▶│ buffer26 (Q)│──▶ LO_QP, LO_QN
                                                   └─────────────────┘  tank  └─────────────┘
 IREF, EN, TRIM[2:0] ─▶ bias ─▶ VB13, VG, VB26, cascode gates      decap across VDD
```

The leaves are xschem schematics in `xschem/` with the kit's devices only. The doubler core is also drawn, by the Magic script `layout/doubler_core.tcl`, and every bench simulates its extracted netlist. The top level `spice/lo_doubler.spice` joins them with the lumped inductors of `spice/lumped.spice`, whose Q is stated at their frequency. Bondwires, pads, the supply network and the upconverter's LO gates are bench models in `spice/`.

## 2 Results

The figures in the following table come from `make check`, which runs `signoff run` on both configurations, in a clean clone of commit b11a254 with an empty HOME. The circuits are those of commit 57d70f2. The chain bench's search runs last 2 ns from the operating point and its final run 23 ns, and the model bench was shortened, so only the search runs' own amplitudes and the model's fitted timings moved. The chain bench and the other benches simulate the doubler core from its extracted layout and the other leaves from their schematic netlists, with estimated wire loads and the lumped inductors, at the trim code that the chain bench's search picks at each corner. The model rows compare the Verilog-A model with the same transistor chain. The datasheet, `doc/datasheet.md`, gives the same figures with the trim, the wake-up, the model's parameters and the layout. The limits are the specification's, and the last two rows are the project's own.

| figure | typ | slow | fast | cold | limit | bench |
|---|---|---|---|---|---|---|
| trim code chosen | 7 | 7 | 1 | 7 | | chain |
| LO amplitude, single-ended peak (mV) | 296.3 to 300.1 | 129.4 to 130.2 | 309.1 to 314.0 | 267.3 to 274.4 | 250 to 350 | chain |
| image ratio (dB) | -46.4 | -55.8 | -44.2 | -38.5 | at most -32 | chain |
| I/Q phase error (deg) | 0.18 | 0.18 | 0.21 | -0.15 | | chain |
| I/Q gain error (%) | 0.91 | -0.08 | 1.19 | 2.40 | | chain |
| sequence error (deg) | 0.36 | 0.38 | 0.40 | 0.29 | at most 10 | chain |
| highest VCE, whole run with both EN edges (V) | 1.21 | 1.09 | 1.33 | 1.09 | at most 1.5 | chain |
| lowest VCE, settled (V) | 0.38 | 0.28 | 0.49 | 0.23 | | chain |
| S11 at 13 GHz (dB) | -24.1 | -21.8 | -25.1 | -21.6 | at most -10 | chain |
| wake-up (ns) | 6.6 | 8.6 | 5.2 | 9.7 | at most 10 | chain |
| wake overshoot (%) | 2.1 | 1.5 | 1.7 | 0.3 | | chain |
| active power (mW) | 39.7 | 30.6 | 50.2 | 30.5 | at most 40 at typ | chain |
| LO pin DC level, lowest pin (V) | 1.145 | 1.032 | 1.268 | 1.032 | | chain |
| 13 GHz feedthrough (dBc) | -50.0 | -46.6 | -53.6 | -50.8 | at most -25 (stretch) | chain |
| power-down current at 85 C, reference off (uA) | 0.387 | 0.096 | 1.533 | 0.096 | at most 2 | powerdown |
| I/Q phase sigma, 30 mismatch samples (deg) | 0.611 | | | | at most 0.5 | mismatch |
| model against transistors, largest amplitude error (dB) | 0.05 | 0.03 | 0.10 | 0.37 | at most 1 | model |
| wake-up of the model (ns) | 6.8 | 8.8 | 5.4 | 9.9 | at most 10 | model |

The power-down row is taken at 85 C with each corner's models and supply, so slow and cold give the same figure. The lowest VCE at cold lies below 0.4 V, where the npn13G2 card's fitted range begins. The amplitude misses 250 mV at slow and, at code 7, at 85 C with typical transistors at 1.08 and 1.2 V, fast transistors at 1.08 V and slow transistors at 1.32 V. The phase sigma misses its limit (0.586 deg over 200 samples with the earlier 0.42 nH LO inductor, `make mismatch200`). At the four sign-off corners every other row is met. The gain line-up study, `doc/lineup.md`, and the output stage study, `doc/output_stage.md`, give the analysis behind both misses.

The drawn core alone is signed off by `signoff run signoff/doubler_core.toml` (the same run), which ends SIGNOFF PASS. It simulates the extracted core inside the top level, with the real buffer13, buffer26 and upconverter gates, at code 4. Its figures are listed in the following table.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| image ratio at the core outputs (dB) | -46.8 | -56.2 | -45.7 | -37.8 | at most -32 |
| largest difference of the output nets' capacitance (fF) | 0.028 | 0.028 | 0.028 | 0.028 | at most 0.2 |
| largest difference of the gate and signal nets' capacitance (fF) | 0.165 | 0.165 | 0.165 | 0.165 | at most 0.2 |

The amplitude and the phase sigma are listed with their causes in `signoff/pending`, which CI prints.

A second buffer26 stage, a driver into an interstage and a small output stage under its own cascode, was studied in four forms and built in one, and it was not kept. The driver has gain to spare everywhere but slow, where its interstage reads 35 to 61 mV against 242 to 322 mV at fast, and no hold of the output stage's mean current that fits the headroom at cold keeps slow's drive. The built form read 83 mV at slow and 191 mV at cold.

## 3 Use

The chain at typical runs and prints its figures with:

```
make chain
```

It takes about 11 minutes of one core (693 s at typ in the run of section 2, with the core extracted from its layout). Its decks, waveforms and ngspice logs are written to `build/chain/spec/chain/typ/`, and the bench's own log, with the steps of the trim search, to `command.log` in the same folder.

The tests run with the command below, which CI calls. It netlists every schematic, draws the core, runs the measurement tests and runs `signoff run` on both configurations in `signoff/`.

```
make check
```

The Verilog-A model is compiled with `make model`. The records that are too long for CI (the model over every trim code, over the input level and over trains of EN bursts, with transistor checks) run with `make records`, and `python3 doc/plots.py` then draws the datasheet's plots from the last sign-off and record runs. The phase sigma over 200 mismatch samples runs with `make mismatch200`. The drawn core and its picture are built with `make layout` and `make layout-plot`. The once-only runs of each block's shortest bench at the corner crossings (fast and hot at 1.08 V, fast transistors with worst-case passives and HBT, slow transistors with best-case ones) run outside CI with `make crossings`.

## 4 Sign-off

The project needs `signoff`, the machine's sign-off command, which judges every locked row on the project's own benches at the four corners of the specification. `signoff/lo_doubler.toml` (kind models) holds the whole chain, with the core as extracted from its layout. `signoff/doubler_core.toml` (kind analog) holds the drawn core alone: DRC, LVS, extraction, the image ratio at the core outputs and the balance of its drawn nets. The locked limits of the drawn buffer26 are kept in `signoff/` as well, but buffer26 is not drawn yet, so no configuration runs them and `signoff/pending` lists the drawn buffer26 as not built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The other tools that the project needs are ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib (for the plots only), and make. `.ci/run` installs the Python packages and any missing Debian package.

## 5 Files

The project's folders are listed in the following table.

| folder | contents |
|---|---|
| xschem/ | leaf schematics: buffer13, doubler_core, buffer26, bias, decap |
| model/ | Verilog-A model for OpenVAF |
| layout/ | Magic script of the drawn core, EXTBlock post-step, layout picture script |
| spice/ | top level, lumped inductor, bondwire and pad models, supply network, upconverter LO load, shared drive and load of the benches |
| benches/ | chain fixture, power-down, mismatch and extracted-core decks, block testbenches, crossing corners, the gain line-up and output stage study decks |
| src/lodoubler/ | measurement code, chain bench with its trim search, core bench figures, model fit and agreement bench, model records |
| tests/ | known-answer tests of the measurements, test cases, planted faults |
| signoff/ | sign-off configurations, the equal copies of the locked limits, the pending list |
| doc/ | datasheet and its plots with their script, design review table, gain line-up and output stage studies, block notes, review runs, model records, design failures, layout picture |

The IP holds no logic, because EN and TRIM act directly on the bias switches, so there is no logic bench or OpenROAD flow.
