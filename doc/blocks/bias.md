# bias: reference, replicas, cascode gates and wake order

## 1 Design

The bias cell turns the 20 uA bench reference into the bias voltages of the chip and drives the cascode gates of buffer26. IREF flows into a diode-connected nMOS, and an nMOS ten times wider sinks 250 uA from a PMOS diode, the rail vp. PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low.

Each bias output is a diode-connected replica fed by its own group of PMOS units through one series PMOS switch, with an nMOS clamp that pulls the node to VSS while the switch is open. There is no amplifier and no loop. The replicas are listed in the following table.

| node | replica | current |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd | 0.66 mA, 21 units |
| VG | sg13_lv nMOS, w 4.4 um, l 0.25 um | 0.5 mA, 16 units |
| VB26 | four npn13G2 Nx=1 under a 24 um sg13_lv cascode with its gate at VDD, base fed through 2.4 kohm | 1.44 mA, 46 units |

The VB26 replica is one third of a buffer26 side, with the same current per instance (0.36 mA), the same cascode width per unit current (so the same HBT VCE), and three times the 0.8 kohm base feed (so the same base-current drop). Its 1.44 mA is all that charges the four 600 fF input couplings of buffer26 after the delayed enable, about 2 pC, so it also sets about 1.4 ns of the wake-up (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up").

buffer26 wakes after the rest of the chain. EN drives the switches of VB13 and VG directly. A delayed enable, the AND of EN and EN filtered by a 6.2 kohm rppd and a 400 fF cap_cmim, drives the VB26 switch and the cascode gates. It rises about 2.9 ns after EN at typical and falls with EN at once. Until it rises, the VB26 units are steered into a diode-connected nMOS near the VB26 level, so that their drains do not fall from VDD a second time and dip the rail (see the failure note "bias: the delayed buffer26 enable dipped the mirror rail a second time"). The cascode gates come from AND gates of the delayed enable and each TRIM bit or its complement, which swing from VSS to VDD. With EN low every segment gate is at VSS and every bias node is clamped, so every branch of buffer26 is cut.

The VG branch (XMPOG, XMPSG, XMNG, XMNPD1 and XCWVG) belongs to the core and is unchanged here.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| IREF | input | 20 uA into the pin, about 0.41 V |
| EN | input | high for active, low for power-down |
| TRIM2, TRIM1, TRIM0 | input | amplitude code, 4 nominal |
| VB13 | output | buffer13 base bias |
| VG | output | core gate bias |
| VB26 | output | buffer26 base bias |
| CF | output | buffer26 fixed signal segment gates, the delayed enable |
| CS2, CS1, CS0 | output | buffer26 signal segment gates, CF and the TRIM bit |
| CD2, CD1, CD0 | output | buffer26 dump segment gates, CF and the complement of the TRIM bit |

## 3 Results at typical

The figures in the following table come from the schematic netlists and benches/blocks/bias_tb.sp, run by `signoff sim signoff/lo_doubler.toml bias_block --corner typ` (tt, 1.2 V, 27 C, code 4). The bias cell has its own supply source, so its current reads alone. Its loads are the real neighbours: two buffer13 cells driven from `drive13` at -5 dBm per differential port from t = 0 with their 0.52 nH inductors, the resized doubler core with its 0.70 nH tanks, and two buffer26 cells with their 0.45 nH inductors and `lo_load`. EN and TRIM come from kit buffers (sg13g2_buf_1) on the bench's own rail, and EN rises at 2 ns. IREF is on from t = 0. Levels and currents are means over the last 2 ns of a 20 ns run. A settling time is the last time, after EN crosses half VDD on the cell's pin, at which the running mean of the node over one 13 GHz period is more than 1 % from its final value. The LO envelope is the 26 GHz amplitude of LO_IP over one 13 GHz period, and its settling uses 1 dB.

| figure | value |
|---|---|
| VB13 | 0.892 V |
| VG | 0.773 V |
| VB26 | 0.837 V |
| IDD of the bias cell, EN high | 2.79 mA |
| IDD of the four buffers, EN high | 30.1 mA |
| delayed enable (CF) after EN | 2.96 ns |
| settling of the rail vp | 3.60 ns |
| dip of vp at wake-up, running mean | 28 mV |
| settling of VB13 | 5.08 ns |
| settling of VG | 7.69 ns |
| peak of VG during wake-up, running mean | 0.773 V |
| settling of VB26 | 5.24 ns |
| settling of the LO envelope (LO_IP, 1 dB) | 6.39 ns |
| LO overshoot above its final value | 4.5 % |
| v(IREF), whole run | 0.406 to 0.407 V |

VG is the last node to settle and buffer26 is enabled while VG is still rising. The LO envelope overshoots its final value by 4.5 % (0.4 dB), inside the 1 dB of the wake-up row. The LO level of 153 mV at code 4 in this bench follows the resized core's low tank level (see the buffer26 block note). VG is set by the core's own branch of this cell.

A second 20 ns transient of the same bench at 85 C, with the typical models, IREF off, EN low and the inputs still driven, gives 0.33 uA into the bias cell and 0.33 uA for the bias cell and all four buffers, against the specification's 2 uA for the whole IP.

## 4 Not run

The wake order was run at typical only, and power-down only with the typical models at 85 C. The slow, fast and cold corners of this bench and the powerdown bench were not run with this bias cell. The chain bench's wake-up row was run at typical, slow and cold (see the buffer26 block note). The delay of the enable follows the rppd and cap_cmim corners and the inverter threshold, and has not been checked at the other corners. The current units use m copies, which share one mismatch draw. The bias cell draws 2.79 mA, over the 1.5 mA of the power budget, because of the 1.44 mA VB26 replica and the 250 uA rail. A smaller VB26 replica lengthens the wake-up, because its current alone charges the input couplings of buffer26 (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up"), so the budget is left exceeded. The whole IP draws 38.6 mW at typical in the chain bench, within the specification's 40 mW.
