# furrow-octave: quadrature LO frequency doubler on IHP SG13G2

furrow-octave turns differential I and Q at 13 GHz, from an off-chip synthesizer and hybrid, into a four-phase 26 GHz LO for the switch gates of a Gilbert upconverter in a 5G transmitter. It is built at transistor level on IHP SG13G2 and runs from one supply of 1.08 to 1.32 V over -40 to 85 C. Its core is a symmetric, double-balanced, voltage-mode passive-mixer doubler of four sg13_lv switch quads (I·I, Q·Q, I·Q, Q·I), whose symmetry keeps the output in quadrature. It is duty-cycled between transmit bursts and wakes from an enable pin.

## 1 Block diagram

Each input pair is matched and buffered by a 13 GHz common-emitter stage, which drives both the gate and the signal ports of the core. The I·I and Q·Q outputs are joined with crossed polarity (cos 2wt), and the I·Q and Q·I outputs in phase (sin 2wt). Two 26 GHz common-emitter stages restore the level for the upconverter. Each is an npn13G2 transconductor under an sg13_lv cascode whose segments steer its current between the LO load and the supply, which sets the 3-bit amplitude trim.

```
 IN_IP, IN_IN ─▶ buffer13 (I) ─┐ gate and signal   ┌─────────────────┐  tank  ┌─────────────┐
                               ├──────────────────▶│  doubler_core   │───────▶│ buffer26 (I)│──▶ LO_IP, LO_IN
 IN_QP, IN_QN ─▶ buffer13 (Q) ─┘                   │ II QQ  IQ QI    │───────▶│ buffer26 (Q)│──▶ LO_QP, LO_QN
                                                   └─────────────────┘  tank  └─────────────┘
 IREF, EN, TRIM[2:0] ─▶ bias ─▶ VB13, VG, VB26, cascode gates      decap across VDD
```

The leaves are xschem schematics in `xschem/` with the kit's devices only. The doubler core is also drawn, by the Magic script `layout/doubler_core.tcl`, and every bench simulates its extracted netlist. The top level `spice/lo_doubler.spice` joins them with the lumped inductors of `spice/lumped.spice`, whose Q is stated at their frequency. Bondwires, pads, the supply network and the upconverter's LO gates are bench models in `spice/`.

## 2 Results

The figures below come from the schematic (leaf netlists written by xschem, with estimated wire loads and the lumped inductors), simulated by the chain, powerdown and mismatch benches of `signoff/lo_doubler.toml`. No layout has been drawn, so none comes from an extracted core. The typical column is the run `signoff sim signoff/lo_doubler.toml chain --corner typ`; the other corners are `signoff sim signoff/lo_doubler.toml chain --corner slow,fast,cold`. The limits are the specification's.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| trim code chosen | 4 | 7 | 3 | 1 | |
| LO amplitude, single-ended peak (mV) | 283.0 to 283.4 | 285.6 to 288.0 | 297.7 to 301.0 | 279.7 to 281.7 | 250 to 350 |
| image ratio (dB) | -35.0 | -28.7 | -37.3 | -31.0 | at most -32 |
| I/Q phase error (deg) | -2.03 | -4.20 | -1.44 | -3.21 | |
| I/Q gain error (%) | -0.14 | 0.83 | -1.10 | -0.69 | |
| sequence error (deg) | 2.03 | 4.20 | 1.44 | 3.21 | at most 10 |
| highest VCE (V) | 1.31 | 1.21 | 1.40 | 1.16 | at most 1.5 |
| S11 at 13 GHz (dB) | -24.0 | -21.5 | -25.3 | -21.3 | at most -10 |
| wake-up (ns) | 6.2 | 8.3 | 4.5 | 8.4 | at most 10 |
| active power (mW) | 28.0 | 19.0 | 36.4 | 19.6 | at most 40 at typ |
| 13 GHz feedthrough (dBc) | -92.2 | -91.7 | -98.2 | -98.4 | at most -25 (stretch) |

The power-down current at 85 C with the reference off is 0.107 uA at typical, 0.026 uA at slow and cold (the same process and supply at 85 C) and 0.437 uA at fast, against 2 uA (`signoff run signoff/lo_doubler.toml`). The I/Q phase sigma under mismatch is 9.2 deg over 30 samples at typical (`signoff run signoff/lo_doubler.toml`), against 0.5 deg. Every row that is not met, and every part of the specification that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## 3 Use

The chain at typical runs and prints its figures with:

```
make chain
```

The tests run with the command below, which CI calls. It netlists every schematic, draws the core, runs the measurement tests and runs `signoff run` on both configurations in `signoff/`.

```
make check
```

The drawn core and its picture are built with `make layout` and `make layout-plot`. The once-only runs of each block's shortest bench at the corner crossings (fast and hot at 1.08 V, fast transistors with worst-case passives and HBT, slow transistors with best-case ones) run outside CI with `make crossings`.

## 4 Sign-off

The project needs `signoff`, the machine's sign-off command, which judges every locked row on the project's own benches at the four corners of the specification. `signoff/lo_doubler.toml` (kind models) holds the whole chain, with the core as extracted from its layout. `signoff/doubler_core.toml` (kind analog) holds the drawn core alone: DRC, LVS, extraction, the image ratio at the core outputs and the balance of its drawn nets. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The other tools that the project needs are ngspice 45 with the kit's OSDI models, xschem, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and make. `.ci/run` installs the Python packages and any missing Debian package.

## 5 Files

The project's folders are listed in the following table.

| folder | contents |
|---|---|
| xschem/ | leaf schematics: buffer13, doubler_core, buffer26, bias, decap |
| layout/ | Magic script of the drawn core, EXTBlock post-step, layout picture script |
| spice/ | top level, lumped inductor, bondwire and pad models, supply network, upconverter LO load, shared drive and load of the benches |
| benches/ | chain fixture, power-down, mismatch and extracted-core decks, block testbenches, crossing corners |
| src/lodoubler/ | measurement code, chain bench with its trim search, core bench figures |
| tests/ | known-answer tests of the measurements, test cases, planted faults |
| signoff/ | sign-off configurations, the equal copies of the locked limits, the pending list |
| doc/ | design review table, block notes, review runs, design failures, layout picture |

The IP holds no logic, because EN and TRIM act directly on the bias switches, so there is no logic bench or OpenROAD flow.
