# bias: reference, replicas and trim split

## 1 Design

The bias cell turns the 20 uA bench reference into the four bias voltages of the chip: VB13 for buffer13, VG for the core switch gates, and VBS and VBD for the signal and dump transistors of buffer26. IREF flows into a diode-connected nMOS. A second nMOS, 2.5 times wider, sinks 62.5 uA from a PMOS diode (the rail vp), a little over the width ratio because its drain sits higher, and PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low and the rail need not be rebuilt at wake-up.

Each output is a diode-connected replica driven by its own group of PMOS units through one series PMOS switch. With EN low every switch is open and an nMOS clamp pulls each bias node to VSS. There is no amplifier and no loop.

The replicas are listed in the following table.

| node | replica | current at code 4 |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd (quarter width of buffer13's 16 ohm) | 0.66 mA, 21 units |
| VG | sg13_lv nMOS, w 2.5 um, l 0.13 um, ng 1 | 0.5 mA, 16 units |
| VBS | two npn13G2 Nx=1, 32 ohm rppd | 0.44 mA (6 + 8 units) |
| VBD | two npn13G2 Nx=1, 32 ohm rppd | 0.31 mA (4 + 6 units) |

The VG replica was narrowed from 5 um to 2.5 um at integration, which lifts VG to about 0.92 V and the switch overdrive to about 0.39 V. The VBS and VBD replicas are one sixteenth of the 64 buffer26 emitters at the same current density and emitter drop. Their 24 units are split as 6 fixed units to VBS, 4 fixed units to VBD, and binary-weighted groups of 2, 4 and 8 units that go to VBS when their TRIM bit is set and to VBD when it is clear. A code c thus gives buffer26 a signal current of (3 + c) x 0.25 mA per side out of 3.0 mA. Each steering switch is driven by a NAND of EN and the bit (or its inverse), so it also serves as the EN series switch of its branch. The EN inverter, three TRIM inverters and six NAND2 gates are sg13_lv devices inside the cell.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |
| IREF | input | 20 uA into the pin, about 0.41 V |
| EN | input | high for active, low for power-down |
| TRIM2, TRIM1, TRIM0 | input | amplitude code, 4 nominal |
| VB13 | output | buffer13 base bias |
| VG | output | core gate bias |
| VBS | output | buffer26 signal base bias |
| VBD | output | buffer26 dump base bias |

## 3 Results at typical

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/bias_tb.sp, run by `signoff sim signoff/lo_doubler.toml bias_block --corner typ` (tt, 1.2 V, 27 C, code 4). The bias cell has its own supply source, so its current reads alone. Its loads are the real neighbours: two buffer13 cells driven at -5 dBm per differential port from t = 0, the doubler core with its tanks, and two buffer26 cells with their inductors and the upconverter gates. EN and TRIM come from kit buffers (sg13g2_buf_1) on the bench's own rail, and EN rises at 2 ns with 30 ps edges. IREF is on from t = 0.

Levels and currents are means over the last 2 ns of a 20 ns run. The wake time of a node is the last time at which its running mean over one 13 GHz period is more than 1 % from its final value, counted from EN at half VDD on the cell's pin. The running mean removes the ripple of the drive, which is under 0.05 % at every node.

| figure | value | target |
|---|---|---|
| VB13 | 0.893 V | |
| VG | 0.924 V | |
| VBS | 0.828 V | |
| VBD | 0.813 V | |
| IDD of the bias cell, EN high | 1.90 mA | 1.5 mA in the power budget |
| IDD of the four buffers, EN high | 21.8 mA | |
| wake VB13 | 4.0 ns | |
| wake VG | 6.7 ns | |
| wake VBS | 3.8 ns | |
| wake VBD | 3.5 ns | |
| wake of the mirror rail vp | 5.6 ns | |
| dip of vp at wake-up, running mean | 70 mV | |
| peak of VG during wake-up, running mean | 0.962 V | |
| v(IREF), whole run | 0.404 to 0.407 V | within 0 and 1.2 V |
| v(IREF), EN low | 0.407 V | |

A second 20 ns transient of the same bench at 85 C, with the typical models, IREF off, EN low and the inputs still driven, gives the power-down figures in the following table. They are the mean current into each supply over its last 10 ns.

| figure | value | target |
|---|---|---|
| IDD of the bias cell | 0.107 uA | |
| IDD of the bias cell and all four buffers | 0.107 uA | at most 2 uA for the whole IP |

## 4 Open items

Every bias node settles well inside the 10 ns of the wake-up row, but none within the 1.5 ns that the LO doubler architecture (section 5) budgets for the bias nodes. When EN closes the output switches, the drains of the output PMOS units fall from VDD to their working level, and the rail vp, held only by the 62.5 uA diode, dips by 70 mV and takes 5.6 ns to recover. While it is low every output carries more current, so VG overshoots to 0.962 V and settles last, in 6.7 ns (see the failure note "bias: the mirror rail dips at wake-up"). The bias cell draws 1.90 mA, over the 1.5 mA of the power budget, which the 40 mW row absorbs (the chain reads 28 mW). The current units use m copies, which share one mismatch draw, so the trim steps have not been checked under mismatch. Corners were not run with this bench. The chain bench covers wake-up at every corner.
