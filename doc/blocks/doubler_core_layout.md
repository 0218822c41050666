# doubler_core layout

## 1 Floorplan

The doubler core is drawn by `layout/doubler_core.tcl`, a Magic script that places the kit's own device generators (sg13_lv_nmos, rppd with `bar 0` and `guard 0`, cap_cmim) and wires them with plain paint. `make layout` runs it and writes `build/layout/doubler_core.gds`. Magic leaves the EXTBlock layer off rppd, so `layout/extblock.py` copies each rppd cell's pSD onto EXTBlock (111/0) in the same step. The cell measures 248.0 x 198.7 um. `make layout-plot` draws the picture below from the GDS.

![doubler_core layout](../doubler_core_layout.png)

The sixteen switches sit in one row at a pitch of 3.1 um, with four dummies at each end. The quads interleave as II, QQ, IQ, QI, QI, IQ, QQ, II twice over, so every quad has its centroid in the middle of the row and the cos and sin quads share every linear gradient. No two neighbours share an output or a gate net. The switches are listed from left to right in the following table, by their schematic names.

| positions | switches |
|---|---|
| 1 to 8 | M1, M5, M10, M15, M14, M12, M6, M2 |
| 9 to 16 | M3, M7, M9, M16, M13, M11, M8, M4 |

Every switch and dummy is one generator cell of three fingers, with the diffusion stripes in the order drain, source, drain, source. The two drain stripes are joined on a Metal2 bar above the fingers, the two source stripes on a Metal2 bar below them, and the three gate heads on Metal1 under the row. The switches on the I outputs (I·I and Q·Q) have fingers of 2.0 um and those on the Q outputs (I·Q and Q·I) fingers of 1.9 um. The row's end switches (M1 and M4) are 6 um wide, so the two dummies next to each end of the row are drawn as M1, and the two outside them as M9. The taps of a three-finger cell still fit the 3.1 um pitch.

Each drain runs up on Metal2 through a stack of four Metal3 output tracks. Each source runs down through the four signal tracks, which lie nearest the row, and each gate runs on through the four gate tracks below them. Every track lies between two VSS shields, and every tap of a kind crosses the same tracks, so each net sees the same neighbours whichever track it takes. The output tracks end half a pitch past the outer switches. A VSS line on Metal4 runs over the lower stack in every gap between neighbouring devices. Eight of these gaps carry instead the straps that take the gate and signal nets down to their branches. A p+ tie along the top of the row and two VSS columns at the ends of the stacks hold the substrate and the shields. Four drains (OIN, OQN, OQP, OIP from the left) go on up as the output exits, where the ports are labelled on Metal2. Each Q exit carries a Metal2 pad of 3.8 x 1.4 um over the substrate, which makes up the drain capacitance that the narrower Q switches lack (section 4).

Each exit carries its 7 x 7 um cap_cmim to VSS (CTip, CTin, CTqp, CTqn). The exit climbs on Metal2 to 9 um above the stack, jogs out to its cap and rises through a via stack and TopVia1 onto a TopMetal1 strip that enters the top plate. The Metal5 plate, which faces the substrate, is tied to VSS through a via stack on its far side and a Metal2 line up to the VSS rail, so its substrate capacitance loads no output. The four caps are placed with their Metal5 plates 9 um apart on both sides of the centre of the exits, the Q caps inside and the I caps outside, and each pair is a mirror image. The I exits jog 4.8 um further than the Q exits, so the Q caps are placed 4.8 um higher and every exit route has the same length. The VSS rail that closes the cell runs 9 um above the highest top plate.

Each 13 GHz phase has a signal column (cap_cmim over its rppd to VSS) and a gate column (cap_cmim over its rppd to VG). The eight columns stand in one row under the stacks, in the order IP, QP, QN, IN from the left with the signal column outside. The top plates of each pair are joined on TopMetal1, where the pins IP, IN, QP and QN are labelled. VG is labelled on its Metal3 rail under the gate columns.

Every shape that must not couple to a foreign net is kept 9 um away, outside the 8 um halo in which Magic extracts sidewall capacitance. The straps are 9.3 um apart for that reason, which sets the switch pitch. The routes to the branch columns run on Metal4, the outer ones on the higher levels, so that none cross. Because a longer horizontal run would add capacitance, each cap is placed lower by what its run falls short of the longest of its kind. Every gate route and every signal route then has the same length.

## 2 Parameters

Every device size is set in the block at the top of the script and is listed in the following table. The layout is rebuilt for new values with `make layout`. The schematic must carry the same sizes, or LVS fails. Switch widths are total widths, as in the schematic, and the script divides them among the fingers.

| parameter | value | device |
|---|---|---|
| i_switch_w | 6.0 um | switches M1 to M8, dummies MD1 to MD4 |
| q_switch_w | 5.7 um | switches M9 to M16, dummies MD5 to MD8 |
| switch_l, switch_nf | 0.25 um, 3 | every switch and dummy |
| gate_cap_w, gate_cap_l | 13.5 um, 13.5 um | gate coupling cap_cmim |
| gate_res_w, gate_res_l | 1.0 um, 5.5 um | gate feed rppd to VG |
| signal_cap_w, signal_cap_l | 25.6 um, 25.6 um | signal coupling cap_cmim |
| signal_res_w, signal_res_l | 1.0 um, 7.5 um | signal feed rppd to VSS |
| out_cap_w, out_cap_l | 7.0 um, 7.0 um | output detuning cap_cmim to VSS |

The placement (row order, dummy order, output exits, track order, strap lanes, column order and the Q exit pad) is set in tables under the sizes. With `switch_nf` set to 1 the script draws single-finger switches. That case was built once in Magic, but it was not checked by DRC or LVS.

## 3 Checks

DRC runs the kit's KLayout deck on one thread, and LVS extracts the flattened GDS in Magic and matches it with netgen. Both are run by the commands below, and the results are listed in the following table.

```
make netlists layout
signoff run signoff/doubler_core.toml -j 2
```

| check | result | time |
|---|---|---|
| DRC | zero errors | 26 s |
| LVS | match, 44 devices and 10 ports (8 rppd and 12 cap_cmim among them) | 1 s |
| parasitic extraction | capacitance only, 414.6 fF of wiring in all | 1 s |
| core bench, four corners (section 5) | every row met | 237 s |
| planted fault (section 6) | caught by LVS | 3 s |

The run ends in SIGNOFF PASS. DRC takes 15 s when it is run alone with `--only drc,lvs,pex`.

Magic extracts each finger as its own device, and netgen merges the three parallel fingers into the schematic's ng 3 device. The core bench therefore simulates every finger as a separate transistor, which gives the switches the gate resistance and junction areas of single fingers. Density and antenna rules were not run, because signoff runs them only on a finished tile. Wire resistance is not extracted.

## 4 Balance

The capacitance of each net to everything else is the sum of the capacitors on that net in the extracted netlist that signoff simulates (`signoff extract signoff/doubler_core.toml`). The figures in the following table come from the extracted layout. The core bench prints the largest differences, and two rows of `signoff/doubler_core.toml` hold them to 0.2 fF, as the design review asks (R19).

| nets | P side of I | N side of I | P side of Q | N side of Q | largest difference |
|---|---|---|---|---|---|
| outputs (fF) | 20.709 | 20.681 | 20.707 | 20.689 | 0.028 |
| gates (fF) | 40.083 | 40.179 | 40.246 | 40.248 | 0.165 |
| signal ports (fF) | 46.661 | 46.586 | 46.569 | 46.524 | 0.137 |

These figures are wiring only. Each output also carries its cap_cmim, which the model gives as 74.6 fF at typical (1.5 fF/um2 of area and 0.04 fF/um of edge), with the area term 10 % higher or lower at the cap corners. The four caps are drawn alike and take no part in the balance.

Without the Q exit pads the I outputs carried 0.336 fF more than the Q outputs in the first cut, because every finger on a Q output is 0.1 um shorter (see the failure note "doubler_core layout: the narrower sin quads unbalance the outputs"). With the new exit routes the first cut's 3.8 x 3.0 um pad left the Q outputs 0.17 fF above the I outputs (largest difference 0.197 fF), so the pad was cut to 3.8 x 1.4 um. Each gate and signal net drives two switches of each width, so these nets need no such pad.

## 5 Extracted core between its drive and load

`benches/core.sp` instantiates the top level (`spice/lo_doubler.spice`), so the extracted core sits between its real drive and load with the top level's wiring and inductors. The four pads are driven through the shared `drive13` port (I at 90 deg, Q at 0 deg), the bias cell runs at trim code 4 with 20 uA from a bench rail and 1 Mohm to VSS, and two buffer13 cells drive the core through their 0.52 nH inductors. Each output pair carries a 1.5 nH centre-tapped tank and one buffer26 with its 0.45 nH inductors, and the buffer26 outputs carry the upconverter LO gates (`lo_load`). The analog configuration lists doubler_core alone, so the other cells (the decoupling cell included) stay schematics, which the deck includes from `build/xschem`. The core's outputs are probed inside the top level (v(xdut.coip)). A 5 ns run is taken over its last 2 ns, and `lodoubler.core` takes the 26 GHz tones with the project's measurement code. The four corners take about 4 minutes with two running side by side.

The figures in the following table come from the extracted layout, run by `signoff run signoff/doubler_core.toml -j 2`.

| corner | image (dB) | gain error (%) | dtheta (deg) | OIP, OQP (mV) |
|---|---|---|---|---|
| typ | -45.6 | -0.99 | +0.20 | 6.00, 5.99 |
| slow | -42.6 | -1.43 | +0.22 | 4.01, 4.00 |
| fast | -44.2 | -1.21 | +0.13 | 7.23, 7.17 |
| cold | -50.9 | +0.36 | +0.25 | 5.33, 5.39 |

The figures in the following table come from the same bench with the core's schematic, which has the same output caps and no wire loads, run by `signoff sim signoff/doubler_core.toml core --corner typ,slow,fast,cold --schematic -j 2`.

| corner | image (dB) | gain error (%) | dtheta (deg) | OIP, OQP (mV) |
|---|---|---|---|---|
| typ | -41.9 | -1.60 | +0.01 | 6.77, 6.67 |
| slow | -42.1 | -1.55 | +0.13 | 5.14, 5.06 |
| fast | -39.3 | -2.15 | -0.07 | 7.73, 7.56 |
| cold | -53.3 | -0.15 | +0.23 | 6.62, 6.61 |

The specification's limit of -32 dB is held at every corner on the extracted core, with at least 10.6 dB of margin at slow. The drawn wiring moves the gain error towards zero at typical and fast, so the extracted core is better than its schematic there, and it is 2.4 dB worse at cold. The drawn core loses 6 to 22 % of the output amplitude against its schematic, most at slow and cold.

## 6 Planted fault

`tests/faults/dummy_gate_floating.patch` moves the shield vias of every dummy's gate tap onto its source tap, a copy slip within the tap block. The dummy gates then float. The `[[fault]]` entry names lvs, and `signoff run signoff/doubler_core.toml` reports the fault as caught by LVS.

## 7 Not done

The items in the following list were not done or not run.

- Wire resistance, antenna and density rules were not extracted or checked.
- The core bench has no mismatch run, and the crossing corners were not run on the extracted core.
- The gate and signal cap_cmim plates were left as drawn, with the Metal5 plate that faces the substrate on the core side. The output caps have that plate on VSS. The image ratio holds its limit with margin, so the wiring was not reduced further.
- `make signoff` netlists the schematics but does not build the layout, so `make layout` must run before this configuration is signed off.
