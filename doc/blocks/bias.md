# bias: reference, replicas, cascode gates and wake order

## 1 Design

The bias cell turns the 20 uA bench reference into the bias voltages of the chip and drives the cascode gates of buffer26. IREF flows into a diode-connected nMOS, and an nMOS ten times wider sinks 250 uA from a PMOS diode, the rail vp. PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low.

Each bias output is a diode-connected replica fed by its own group of PMOS units through one series PMOS switch, with an nMOS clamp that pulls the node to VSS while the switch is open. There is no amplifier and no loop. The replicas are listed in the following table.

| node | replica | current |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd | 0.625 mA, 20 units |
| VG | sg13_lv nMOS, w 5 um, l 0.13 um | 0.5 mA, 16 units |
| VB26 | four npn13G2 Nx=1 under a 24 um sg13_lv cascode with its gate at VDD, base fed through 2.4 kohm | 1.41 mA, 45 units |

At 1.08 V the replicas leave little room above them (VB13 sits at 0.95 V at cold), so the mirror is built for a low VSD. Every PMOS unit of the rail and the outputs is 20 um by 0.6 um in four fingers, which holds the same overdrive as a 10 um by 0.3 um unit with a higher output resistance. The series switches of VB13 and VG are 320 um in 16 fingers and 256 um in 8 fingers wide and drop 7 to 38 mV at every corner. The VB26 switch stays at 200 um in 8 fingers and drops 40 to 68 mV. Narrow fingers have a lower on-resistance in the kit's model but leak more, and with the VB26 switch and its steering twin in 16 fingers the power-down current with the fast models at 85 C rose to 2.39 uA, against 2 uA. They are left in 8 fingers, which costs about 0.1 dB of buffer26 gain. The EN inverter is 24 um and 12 um wide to drive the 600 um of switch gates.

The VB26 replica is one third of a buffer26 side, with the same current per instance (0.35 mA), the same cascode width per unit current (so the same HBT VCE), and three times the 0.8 kohm base feed (so the same base-current drop). Its 1.41 mA is all that charges the four 600 fF input couplings of buffer26 after the delayed enable, about 2 pC, so it also sets about 1.4 ns of the wake-up (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up").

buffer26 wakes after the rest of the chain. EN drives the switches of VB13 and VG directly. A delayed enable, the AND of EN and EN filtered by a 6.2 kohm rppd and a 400 fF cap_cmim, drives the VB26 switch and the cascode gates. It rises about 2.9 ns after EN at typical and falls with EN at once. Until it rises, the VB26 units are steered into a diode-connected nMOS near the VB26 level, so that their drains do not fall from VDD a second time and dip the rail (see the failure note "bias: the delayed buffer26 enable dipped the mirror rail a second time"). The cascode gates come from AND gates of the delayed enable and each TRIM bit or its complement, which swing from VSS to VDD. With EN low every segment gate is at VSS and every bias node is clamped, so every branch of buffer26 is cut.

The VG branch (XMPOG, XMPSG, XMNG, XMNPD1 and XCWVG) belongs to the core. Its replica and unit count are unchanged, and only its switch and unit geometry follow the rest of the mirror.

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

## 3 Results

The replica currents over the corners come from an operating point of the buffer26_trim deck at code 7 (the deck of `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER`, run directly in ngspice with a zero-volt source in series with each replica), on the schematic netlists. VB13 is loaded by its replica only in that deck. The figures are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| rail vp (V) | 0.696 | 0.559 | 0.840 | 0.514 |
| VB13 replica (mA) | 0.636 | 0.574 | 0.709 | 0.552 |
| VB26 replica (mA) | 1.415 | 1.243 | 1.597 | 1.257 |
| VB13 switch drop (mV) | 9 | 12 | 7 | 8 |
| VG switch drop (mV) | 34 | 30 | 38 | 32 |
| VB26 switch drop (mV) | 53 | 68 | 40 | 45 |

Against the former switches (see the failure note "bias: the series switches took the mirror's headroom at 1.08 V") the VB13 replica gained 18 % at slow and 32 % at cold, and the VB26 replica 2 % and 6 %. The rest of the spread follows the rail current, which is 7 % lower at slow than at typical.

The wake-up figures come from the schematic netlists and benches/blocks/bias_tb.sp, run by `signoff sim signoff/lo_doubler.toml bias_block --corner CORNER` (code 4). The bias cell has its own supply source, so its current reads alone. Its loads are the real neighbours: two buffer13 cells driven from `drive13` at -5 dBm per differential port from t = 0 with their 0.52 nH inductors, the doubler core with its 0.70 nH tanks, and two buffer26 cells with their 0.45 nH inductors and `lo_load`. EN and TRIM come from kit buffers (sg13g2_buf_1) on the bench's own rail, and EN rises at 2 ns. IREF is on from t = 0. Levels and currents are means over the last 2 ns of a 20 ns run. A settling time is the last time, after EN crosses half VDD on the cell's pin, at which the running mean of the node over one 13 GHz period is more than 1 % from its final value. The LO envelope is the 26 GHz amplitude of LO_IP over one 13 GHz period, and its settling uses 1 dB. The figures are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| VB13 (V) | 0.895 | 0.851 | 0.944 | 0.951 |
| VG (V) | 0.783 | 0.811 | 0.767 | 0.842 |
| VB26 (V) | 0.838 | 0.800 | 0.886 | 0.899 |
| IDD of the bias cell, EN high (mA) | 2.88 | 2.62 | 3.19 | 2.60 |
| IDD of the four buffers, EN high (mA) | 30.9 | 26.8 | 35.2 | 27.3 |
| delayed enable (CF) after EN (ns) | 2.99 | 4.31 | 2.20 | 4.64 |
| settling of the rail vp (ns) | 6.78 | 8.78 | 5.41 | 6.26 |
| dip of vp at wake-up, running mean (mV) | 48 | 35 | 53 | 27 |
| settling of VB13 (ns) | 7.43 | 8.50 | 6.57 | 5.61 |
| settling of VG (ns) | 9.37 | 10.16 | 8.56 | 6.84 |
| settling of VB26 (ns) | 4.48 | 6.31 | 3.37 | 6.89 |
| settling of the LO envelope (LO_IP, 1 dB) (ns) | 5.98 | 7.70 | 4.90 | 8.83 |
| LO overshoot above its final value (%) | 3.0 | 3.2 | 1.1 | 0.3 |
| LO level at code 4 (mV) | 140 | 73 | 222 | 146 |

The 0.6 um units put about four times the gate area on vp, so the rail now dips further and settles more slowly than with the former 0.3 um units (28 mV and 3.6 ns at typical). VB13 and VG now reach 1 % after the LO envelope is within 1 dB, because an error of 1 % in a bias current moves the LO level by far less than 1 dB. The wake-up row is taken on the LO envelope and the I/Q phase. A run of the former bias cell at slow, made directly in ngspice from the same deck, gave 69.7 mV at code 4 and a wake-up of 8.33 ns, against 72.9 mV and 7.70 ns now.

The same bench runs a second 20 ns transient at 85 C with the corner's models, IREF off, EN low and the inputs still driven. The bias cell and all four buffers then draw 0.53 uA with the typical models, 0.11 uA with the slow ones and 1.54 uA with the fast ones, against the specification's 2 uA for the whole IP.

## 4 Not run

The typical, slow and cold columns of the bias_block table were run with the VB26 switch in 16 fingers, and only the fast column with the final 8 fingers. The powerdown bench was not run. The chain bench's wake-up row was run at all four corners (see the buffer26 block note). The delay of the enable follows the rppd and cap_cmim corners and the inverter threshold, and reads 2.2 to 4.6 ns over the four corners. The current units use m copies, which share one mismatch draw. The bias cell draws 2.88 mA, over the 1.5 mA of the power budget, because of the 1.41 mA VB26 replica and the 265 uA rail. A smaller VB26 replica lengthens the wake-up, because its current alone charges the input couplings of buffer26 (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up"), so the budget is left exceeded. The whole IP draws 39.8 mW at typical in the chain bench, within the specification's 40 mW, which leaves no room for more buffer13 current at typical.
