# bias: reference, replicas and trim split

## 1 Design

The bias cell turns the 20 uA bench reference into the four bias voltages of the chip: VB13 for buffer13, VG for the core switch gates, and VBS and VBD for the signal and dump transistors of buffer26. IREF flows into a diode-connected nMOS. A second nMOS, 2.5 times wider, sinks 62.5 uA from a PMOS diode (the rail vp), a little over the width ratio because its drain sits higher, and PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low and the rail need not be rebuilt at wake-up.

Each output is a diode-connected replica driven by its own group of PMOS units through one series PMOS switch. With EN low every switch is open and an nMOS clamp pulls each bias node to VSS. There is no amplifier and no loop.

| node | replica | current at code 4 |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd (quarter width of buffer13's 16 ohm) | 0.66 mA, 21 units |
| VG | sg13_lv nMOS, w 5 um, l 0.13 um | 0.5 mA, 16 units |
| VBS | two npn13G2 Nx=1, 32 ohm rppd | 0.44 mA (6 + 8 units) |
| VBD | two npn13G2 Nx=1, 32 ohm rppd | 0.31 mA (4 + 6 units) |

The table above lists the replicas. The VBS and VBD replicas are one sixteenth of the 64 buffer26 emitters at the same current density and emitter drop. Their 24 units are split as 6 fixed units to VBS, 4 fixed units to VBD, and binary-weighted groups of 2, 4 and 8 units that go to VBS when their TRIM bit is set and to VBD when it is clear. A code c thus gives buffer26 a signal current of (3 + c) x 0.25 mA per side out of 3.0 mA. Each steering switch is driven by a NAND of EN and the bit (or its inverse), so it also serves as the EN series switch of its branch. The EN inverter, three TRIM inverters and six NAND2 gates are sg13_lv devices inside the cell.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |
| IREF | input | 20 uA into the pin, about 0.41 V |
| EN | input | high: active; low: power-down |
| TRIM2, TRIM1, TRIM0 | input | amplitude code, 4 nominal |
| VB13 | output | buffer13 base bias |
| VG | output | core gate bias |
| VBS | output | buffer26 signal base bias |
| VBD | output | buffer26 dump base bias |

## 3 Results at typical

The figures below come from benches/blocks/bias_tb.sp at tt, 1.2 V, 27 C, code 4. The loads are two buffer13 cells with quiet 50 ohm inputs, two buffer26 cells with their inductors and upconverter gates, and on VG eight stand-in gate branches of 2 kohm into 200 fF until the core cell lands. Levels and currents are means over the last 2 ns of a 20 ns run in which EN rises at 2 ns. Wake time is the last time a node is more than 1 % from its final value, counted from EN at half VDD.

| figure | value |
|---|---|
| VB13 | 0.892 V |
| VG | 0.787 V |
| VBS | 0.827 V |
| VBD | 0.813 V |
| IDD of the bias cell, EN high | 1.91 mA |
| wake VB13 | 14.4 ns |
| wake VG | 7.9 ns |
| wake VBS | 4.2 ns |
| wake VBD | 3.8 ns |
| IDD with EN low and IREF off, 85 C, bias cell | 0.107 uA |
| the same, bias cell and all four buffers | 0.107 uA |

The power-down figures are the mean current into VDD over the last 10 ns of a second 20 ns transient at 85 C.

## 4 Open items

VB13 misses the 10 ns wake-up by itself, because the buffer13 input series capacitors hold about 8.7 pC (see the failure note bias-vb13-wake). VG and VBS also take longer than the 1.5 ns budgeted for the bias nodes. The current units use m copies, which share one mismatch draw, so the trim steps have not been checked under mismatch. The overdrive of the VG replica has not been extracted, and corners have not been run.
