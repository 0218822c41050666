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

The figures below come from `signoff run signoff/lo_doubler.toml` at commit 501e6cb, in which every bench simulates the doubler core as extracted from its layout and the other leaves from their schematic netlists, with estimated wire loads and the lumped inductors. The limits are the specification's.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| trim code chosen | 7 | 7 | 4 | 7 | |
| LO amplitude, single-ended peak (mV) | 215.4 to 218.7 | 101.6 to 103.6 | 293.9 to 298.6 | 203.9 to 204.6 | 250 to 350 |
| image ratio (dB) | -44.3 | -41.9 | -43.3 | -62.6 | at most -32 |
| I/Q phase error (deg) | 0.20 | 0.20 | 0.20 | 0.08 | |
| I/Q gain error (%) | -1.16 | -1.55 | -1.30 | 0.01 | |
| sequence error (deg) | 0.39 | 0.40 | 0.35 | 0.22 | at most 10 |
| highest VCE, whole run with both EN edges (V) | 1.21 | 1.09 | 1.33 | 1.09 | at most 1.5 |
| lowest VCE, settled (V) | 0.39 | 0.28 | 0.50 | 0.24 | |
| S11 at 13 GHz (dB) | -24.4 | -21.9 | -25.4 | -21.8 | at most -10 |
| wake-up (ns) | 6.1 | 8.0 | 4.8 | 9.1 | at most 10 |
| wake overshoot (%) | 3.5 | 3.0 | 2.2 | 0.2 | |
| active power (mW) | 39.7 | 30.8 | 49.8 | 30.2 | at most 40 at typ |
| 13 GHz feedthrough (dBc) | -48.4 | -45.3 | -51.5 | -49.6 | at most -25 (stretch) |

The power-down current at 85 C with the reference off is 0.388 uA at typical, 0.096 uA at slow and cold (the same process and supply at 85 C) and 1.536 uA at fast, against 2 uA. The I/Q phase sigma under mismatch is 1.38 deg over 30 samples at typical, against 0.5 deg. The amplitude misses 250 mV at typ, slow and cold, and the phase sigma misses its limit. Both are listed with their causes in `signoff/pending`, which CI prints, with every part of the specification that is not built yet.

The drawn core alone (`signoff run signoff/doubler_core.toml`, extracted layout) has zero DRC errors and an LVS match, and gives an image ratio at its outputs of -43.8, -41.7, -42.7 and -72.2 dB at typ, slow, fast and cold, against -32 dB (the same run as above, at 501e6cb). Its four output nets carry 20.68 to 20.71 fF of wiring each, within 0.03 fF of one another. The project's own rows on buffer26's small-signal bench (trim range at least 6 dB, every step at most 1.5 dB and positive, input conductance positive) hold at every corner, with a range of 6.7 to 7.5 dB and steps of 0.59 to 1.38 dB.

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
