# bias: reference, replicas, cascode gates and wake order

## 1 Design

The bias cell turns the 20 uA bench reference into the bias voltages of the chip and drives the cascode gates of buffer26. IREF flows into a diode-connected nMOS, and an nMOS ten times wider sinks 250 uA from a PMOS diode, the rail vp. PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low.

Each bias output is a diode-connected replica fed by its own group of PMOS units through one series PMOS switch, with an nMOS clamp that pulls the node to VSS while the switch is open. There is no amplifier and no loop. The replicas are listed in the following table.

| node | replica | current |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd | 0.66 mA, 21 units |
| VG | sg13_lv nMOS, w 2.5 um, l 0.13 um | 0.5 mA, 16 units |
| VB26 | four npn13G2 Nx=1 under a 22 um sg13_lv cascode with its gate at VDD, base fed through 2.4 kohm | 1 mA, 34 units |

The VB26 replica is one third of a buffer26 side: the same current per instance, the same cascode width per unit current (so the same HBT VCE), and three times the 0.8 kohm base feed (so the same base-current drop).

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

The figures in the following table come from the schematic netlists and benches/blocks/bias_tb.sp, run by `signoff sim signoff/lo_doubler.toml bias_block --corner typ` (tt, 1.2 V, 27 C, code 4). The bias cell has its own supply source, so its current reads alone. Its loads are the real neighbours: two buffer13 cells driven from `drive13` at -5 dBm per differential port from t = 0, the doubler core of the first cut with its tanks, and two buffer26 cells with their 0.47 nH inductors and `lo_load`. EN and TRIM come from kit buffers (sg13g2_buf_1) on the bench's own rail, and EN rises at 2 ns. IREF is on from t = 0. Levels and currents are means over the last 2 ns of a 20 ns run. A settling time is the last time, after EN crosses half VDD on the cell's pin, at which the running mean of the node over one 13 GHz period is more than 1 % from its final value. The LO envelope is the 26 GHz amplitude of LO_IP over one 13 GHz period, and its settling uses 1 dB.

| figure | value |
|---|---|
| VB13 | 0.893 V |
| VG | 0.924 V |
| VB26 | 0.825 V |
| IDD of the bias cell, EN high | 2.41 mA |
| IDD of the four buffers, EN high | 22.8 mA |
| delayed enable (CF) after EN | 2.94 ns |
| settling of the rail vp | 2.66 ns |
| dip of vp at wake-up, running mean | 29 mV |
| settling of VB13 | 5.09 ns |
| settling of VG | 6.70 ns |
| peak of VG during wake-up, running mean | 0.925 V |
| settling of VB26 | 5.78 ns |
| settling of the LO envelope (LO_IP, 1 dB) | 7.15 ns |
| LO overshoot above its final value | 0.6 % |
| v(IREF), whole run | 0.405 to 0.407 V |

The LO no longer overshoots at wake-up (the first cut reached 405 mV against a final 283 mV at typical). VG is now the last node to settle and buffer26 is enabled while VG is still rising, but the 0.6 % overshoot shows that the order is enough. The LO level of 303 mV in this bench comes from the first-cut core, not from the resized core.

A second 20 ns transient of the same bench at 85 C, with the typical models, IREF off, EN low and the inputs still driven, gives 0.330 uA into the bias cell and 0.331 uA for the bias cell and all four buffers, against the specification's 2 uA for the whole IP.

## 4 Not run

The wake order was run at typical only, and power-down only with the typical models at 85 C. The slow, fast and cold corners of this bench, the chain bench's wake-up row and the powerdown bench were not run with this bias cell. The delay of the enable follows the rppd and cap_cmim corners and the inverter threshold, and has not been checked at the other corners. The current units use m copies, which share one mismatch draw. The bias cell draws 2.41 mA, over the 1.5 mA of the power budget, because of the 1 mA VB26 replica and the 250 uA rail.
