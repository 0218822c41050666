# doubler_core layout

## 1 Floorplan

The doubler core is drawn by `layout/doubler_core.tcl`, a Magic script that places the kit's own device generators (sg13_lv_nmos, rppd with `bar 0` and `guard 0`, cap_cmim) and wires them with plain paint. `make layout` runs it and writes `build/layout/doubler_core.gds`. Magic leaves the EXTBlock layer off rppd, so `layout/extblock.py` copies each rppd cell's pSD onto EXTBlock (111/0) in the same step. The cell measures 233.2 x 173.7 um. `make layout-plot` draws the picture below from the GDS.

![doubler_core layout](../doubler_core_layout.png)

The sixteen switches sit in one row at a pitch of 3.1 um, with four dummies at each end. The quads interleave as II, QQ, IQ, QI, QI, IQ, QQ, II twice over, so every quad has its centroid in the middle of the row and the cos and sin quads share every linear gradient. No two neighbours share an output or a gate net. The switches are listed from left to right in the following table, by their schematic names.

| positions | switches |
|---|---|
| 1 to 8 | M1, M5, M10, M15, M14, M12, M6, M2 |
| 9 to 16 | M3, M7, M9, M16, M13, M11, M8, M4 |

Each drain runs up on Metal2 through a stack of four Metal3 output tracks. Each source runs down through the four signal tracks, which lie nearest the row, and each gate runs on through the four gate tracks below them. Every track lies between two VSS shields, and every tap of a kind crosses the same tracks, so each net sees the same neighbours whichever track it takes. The output tracks end half a pitch past the outer switches. A VSS line on Metal4 runs over the lower stack in every gap between neighbouring devices. Eight of these gaps carry instead the straps that take the gate and signal nets down to their branches. A p+ tie along the top of the row and two VSS columns at the ends of the stacks hold the substrate and the shields. Four drains (OIN, OQN, OQP, OIP from the left) go on up to their 0.5 kohm damping resistors and a VSS rail. The ports are labelled there on Metal2.

Each 13 GHz phase has a signal column (cap_cmim over its rppd to VSS) and a gate column (cap_cmim over its rppd to VG). The eight columns stand in one row under the stacks, in the order IP, QP, QN, IN from the left with the signal column outside. The top plates of each pair are joined on TopMetal1, where the pins IP, IN, QP and QN are labelled. VG is labelled on its Metal3 rail under the gate columns.

Every shape that must not couple to a foreign net is kept 9 um away, outside the 8 um halo in which Magic extracts sidewall capacitance. The straps are 9.3 um apart for that reason, which sets the switch pitch. The routes to the branch columns run on Metal4, the outer ones on the higher levels, so that none cross. Because a longer horizontal run would add capacitance, each cap is placed lower by what its run falls short of the longest of its kind. Every gate route and every signal route then has the same length.

## 2 Parameters

Every device size is set in the block at the top of the script and is listed in the following table. The layout is rebuilt for new values with `make layout`. The schematic must carry the same sizes, or LVS fails.

| parameter | value | device |
|---|---|---|
| switch_w, switch_l | 2.0 um, 0.13 um | switches and dummies |
| switch_nf | 1 | fingers; the script stops with an error for any other value |
| gate_cap_w, gate_cap_l | 9.8 um, 9.8 um | gate coupling cap_cmim |
| gate_res_w, gate_res_l | 1.0 um, 11.4 um | gate feed rppd to VG |
| signal_cap_w, signal_cap_l | 25.6 um, 25.6 um | signal coupling cap_cmim |
| signal_res_w, signal_res_l | 1.0 um, 7.5 um | signal feed rppd to VSS |
| damp_res_w, damp_res_l | 1.0 um, 2.0 um | output damping rppd to VSS |

The placement (row order, output exits, track order, strap lanes and column order) is set in tables under the sizes. A copy of the project with a switch width of 3 um, signal caps of 20 x 20 um, gate caps of 12 x 9.8 um and gate feeds 15 um long, and a schematic netlist edited to match, also gave zero DRC errors and an LVS match, and largest differences of 0.031, 0.138 and 0.105 fF for the nets of section 4.

## 3 Checks

DRC runs the kit's KLayout deck on one thread, and LVS extracts the flattened GDS in Magic and matches it with netgen. Both are run by the command below, and the results are listed in the following table.

```
make netlists layout
signoff run signoff/doubler_core.toml --only drc,lvs
```

| check | result | time |
|---|---|---|
| DRC | zero errors | 12 to 41 s |
| LVS | match, 24 sg13_lv_nmos, 12 rppd, 8 cap_cmim | 1 to 2 s |
| parasitic extraction | capacitance only | 1 to 2 s |
| planted fault (section 6) | caught by LVS | 4 s |

Density and antenna rules were not run, because signoff runs them only on a finished tile. Wire resistance is not extracted.

## 4 Balance

The capacitance of each net to everything else is the sum of the capacitors on that net in the extracted netlist that signoff simulates (`signoff extract signoff/doubler_core.toml`). The figures in the following table come from the extracted layout. The core bench prints them, and two rows of `signoff/doubler_core.toml` hold their largest differences to 0.2 fF, as the design review asks (R19).

| nets | P side of I | N side of I | P side of Q | N side of Q | largest difference |
|---|---|---|---|---|---|
| outputs (fF) | 14.400 | 14.371 | 14.380 | 14.368 | 0.031 |
| gates (fF) | 31.893 | 31.950 | 32.029 | 32.030 | 0.137 |
| signal ports (fF) | 38.781 | 38.743 | 38.710 | 38.672 | 0.109 |

The largest difference between an I and a Q output is 0.031 fF, and between the two sides of one output 0.029 fF.

## 5 Extracted core between its drive and load

`benches/core.sp` puts the extracted core between its real drive and load. The four pads are driven through the shared `drive13` port (I at 90 deg, Q at 0 deg), the bias cell runs at trim code 4 with 20 uA from a bench rail and 1 Mohm to VSS, and two buffer13 cells drive the core through their 1.38 nH inductors. Each output pair carries a 0.62 nH centre-tapped tank, and each output 80 fF of cparasitic in place of buffer26, which is being redesigned. The analog configuration lists doubler_core alone, so the bias and buffer13 cells stay schematics, which the deck includes from `build/xschem`. A 5 ns run is taken over its last 2 ns, and `lodoubler.core` takes the 26 GHz tones with the project's measurement code. One corner takes about 30 s of one core.

The figures in the following table come from the extracted layout, run by `signoff run signoff/doubler_core.toml` (or `signoff sim signoff/doubler_core.toml core --corner typ`, and likewise slow, fast and cold). The schematic row comes from the same bench with the drawn core's schematic (`--schematic`), which has the damping resistors and no wire loads.

| corner | image (dB) | gain error (%) | dtheta (deg) | OIP, OQP (mV) |
|---|---|---|---|---|
| typ | -26.7 | 9.6 | -1.03 | 26.0, 28.4 |
| slow | -25.1 | 11.7 | -0.82 | 26.0, 29.0 |
| fast | -27.0 | 9.1 | -1.17 | 27.8, 30.3 |
| cold | -23.5 | 14.3 | -0.31 | 35.6, 40.7 |
| typ, schematic | -30.4 | -5.4 | -1.38 | 19.7, 18.7 |

The specification's image limit of -32 dB is missed at every corner, and it is also missed on the schematic (-28.8 dB at slow, -30.8 dB at fast). The drawn core moves the gain error by about 15 % against its schematic at typical. The wiring adds about 27 fF to each gate net and 34 fF to each signal net, against the 5 fF that the schematic had estimated. An earlier version of this layout, with 34, 44.5 and 17.4 fF on each gate, signal and output net, gave -25.3 dB and 11.3 % at typical. The same bench, run once at typical with `--schematic` on a copy of the project whose core netlist had those loads added as cparasitic, gave -26.3 dB and 9.9 %. The loading, and not an I/Q asymmetry of the layout, therefore explains most of the move. The outputs also grow from 19.7 to 26.0 mV, which suggests that the added capacitance pulls the buffer13 collector tank, tuned above 13 GHz behind the core, down towards 13 GHz. The core sizes are being reworked, and the tuning of buffer13 and of the core tank with the drawn loads is left to that work.

## 6 Planted fault

`tests/faults/dummy_gate_floating.patch` moves the shield vias of every dummy's gate tap onto its source tap, a copy slip within the tap block. The dummy gates then float. In a copy of the project with the patch applied, `make layout` and `signoff run signoff/doubler_core.toml --only lvs` report 24 sg13_lv_nmos in the layout against 16 in the schematic, because the dummies no longer short out, and eight unmatched gate nets. The `[[fault]]` entry names lvs.

## 7 Not done

The items in the following list were not done or not run.

- Switches with more than one finger are not drawn.
- Wire resistance, antenna and density rules were not extracted or checked.
- The core bench loads the outputs with 80 fF in place of buffer26, and it has no mismatch run.
- The crossing corners were not run on the extracted core.
- The capacitance reader of `lodoubler.core` has no known-answer tests yet.
- The core tank and the buffer13 load were not retuned for the drawn capacitance.
- `make signoff` netlists the schematics but does not build the layout, so `make layout` must run before this configuration is signed off.
