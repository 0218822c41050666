# bias: reference, replicas, cascode gates and wake order

## 1 Design

The bias cell turns the 20 uA bench reference into the bias voltages of the chip and drives the cascode gates of buffer26. IREF flows into a diode-connected nMOS, and an nMOS ten times wider sinks 250 uA from a PMOS diode, the rail vp. PMOS units of 31.25 uA on that rail feed each output. The reference diode and the rail have no switch, so they stay biased from IREF while EN is low.

Each bias output is a diode-connected replica fed by its own group of PMOS units through one series PMOS switch, with an nMOS clamp that pulls the node to VSS while the switch is open. There is no amplifier and no loop. The replicas are listed in the following table.

| node | replica | current |
|---|---|---|
| VB13 | npn13G2 Nx=1, 63 ohm rppd | 0.625 mA, 20 units |
| VG | sg13_lv nMOS, w 5 um, l 0.13 um | 0.5 mA, 16 units |
| VB26 | three npn13G2 Nx=1 under an 18 um sg13_lv cascode (6 fingers) with its gate at VDD, base fed through 3.2 kohm | 1.06 mA, 34 units |

At 1.08 V the replicas leave little room above them (VB13 sits at 0.95 V at cold), so the mirror is built for a low VSD. Every PMOS unit of the rail and the outputs is 20 um by 0.6 um in four fingers, which holds the same overdrive as a 10 um by 0.3 um unit with a higher output resistance. The series switches of VB13 and VG are 320 um in 16 fingers and 256 um in 8 fingers wide and drop 7 to 38 mV at every corner. The VB26 switch stays at 200 um in 8 fingers and drops 31 to 54 mV with the three-instance replica. Narrow fingers have a lower on-resistance in the kit's model but leak more, and with the VB26 switch and its steering twin in 16 fingers the power-down current with the fast models at 85 C rose to 2.39 uA, against 2 uA. They are left in 8 fingers, which costs about 0.1 dB of buffer26 gain. The EN inverter is 24 um and 12 um wide to drive the 600 um of switch gates.

The VB26 replica is one quarter of a buffer26 side (QR26A to QR26C, MNR26 and RR26), with the same current per instance (0.35 mA), the same cascode width per unit current (so the same HBT VCE), and four times the 0.8 kohm base feed (so the same base-current drop). It was cut from four instances at 1.41 mA (45 units) to three at 1.06 mA (34 units) to save 0.35 mA of supply current, because the buffer13 emitter bypass raises the current of the two buffer13 cells under drive by about 0.3 mA ("Doubler core output level: line-up study", section 3) and the power at typical must stay within 40 mW. The replica's current is all that charges the four 600 fF input couplings of buffer26 after the delayed enable, about 2 pC, so it sets about 1.9 ns of the wake-up, against 1.4 ns with four instances (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up").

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

The replica currents over the corners come from an operating point of the buffer26_trim deck at code 7. The deck is the one that `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER` wrote for each corner, copied with a zero-volt source in series with each replica and run directly in ngspice. It holds the bias cell and both buffer26 cells from their schematic netlists and no core. VB13 is loaded by its replica only in that deck. The VB26 replica current is the sum of its collector current and the current of its base feed. The figures are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| rail vp (V) | 0.696 | 0.559 | 0.840 | 0.514 |
| VB13 replica (mA) | 0.637 | 0.576 | 0.709 | 0.553 |
| VB26 replica (mA) | 1.068 | 0.937 | 1.207 | 0.957 |
| VB13 switch drop (mV) | 9 | 12 | 7 | 8 |
| VG switch drop (mV) | 34 | 30 | 38 | 32 |
| VB26 switch drop (mV) | 41 | 54 | 31 | 35 |

The VB26 replica carries 0.75 to 0.76 times its former current at every corner (34 of 45 units), and the buffer26 current per side that it sets is within 0.05 mA of its former value (section 4 of the buffer26 note), because the current per instance is unchanged. Its switch drops 9 to 14 mV less than with 45 units. The rail and the other replicas are within 2 mV and 2 uA of their former values.

The wake-up figures come from benches/blocks/bias_tb.sp, run by `signoff sim signoff/lo_doubler.toml bias_block --corner CORNER` at CORNER = typ, slow, fast and cold (code 4), one corner per run, after `make netlists layout model`. The core is simulated from its extracted layout and the other cells from their schematic netlists. The bias cell has its own supply source, so its current reads alone. Its loads are the real neighbours: two buffer13 cells (with the emitter bypass) driven from `drive13` at -5 dBm per differential port from t = 0 with their 0.52 nH inductors, the doubler core, and two buffer26 cells with l26 = 0.42 nH and the per-finger upconverter gates (`lo_load`). The bench still places 0.70 nH core tanks, not the 1.5 nH of the top level, so its LO level does not stand for the chain's. EN and TRIM come from kit buffers (sg13g2_buf_1) on the bench's own rail, and EN rises at 2 ns. IREF is on from t = 0. Levels and currents are means over the last 2 ns of a 20 ns run. A settling time is the last time, after EN crosses half VDD on the cell's pin, at which the running mean of the node over one 13 GHz period is more than 1 % from its final value. The LO envelope is the 26 GHz amplitude of LO_IP over one 13 GHz period, and its settling uses 1 dB. The figures are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| VB13 (V) | 0.895 | 0.850 | 0.944 | 0.951 |
| VG (V) | 0.783 | 0.810 | 0.766 | 0.842 |
| VB26 (V) | 0.838 | 0.799 | 0.886 | 0.899 |
| IDD of the bias cell, EN high (mA) | 2.52 | 2.28 | 2.80 | 2.27 |
| IDD of the four buffers, EN high (mA) | 31.2 | 26.7 | 36.0 | 27.5 |
| delayed enable (CF) after EN (ns) | 2.97 | 4.26 | 2.20 | 4.60 |
| settling of the rail vp (ns) | 5.81 | 7.70 | 4.41 | 5.95 |
| dip of vp at wake-up, running mean (mV) | 46 | 35 | 54 | 29 |
| settling of VB13 (ns) | 6.45 | 7.13 | 5.56 | 5.82 |
| settling of VG (ns) | 3.56 | 5.91 | 6.90 | 7.55 |
| settling of VB26 (ns) | 5.32 | 7.31 | 3.89 | 7.95 |
| settling of the LO envelope (LO_IP, 1 dB) (ns) | 6.55 | 8.46 | 5.16 | 9.56 |
| LO overshoot above its final value (%) | 1.6 | 1.5 | 0.9 | 0.3 |
| LO level at code 4 (mV) | 286 | 129 | 505 | 271 |

The bias cell now draws 2.52 mA at typical, 0.36 mA less than with the four-instance replica (2.88 mA). The four buffers draw 31.2 mA at typical, against 30.9 mA before. The lower replica current charges the buffer26 input couplings more slowly, so VB26 settles 0.5 to 1.1 ns later than before (5.32 against 4.48 ns at typical, 7.95 against 6.89 ns at cold), and the LO envelope settles in 6.55 ns at typical and 9.56 ns at cold, against 5.98 and 8.83 ns in the former table. The former table was taken with the VB26 switch in 16 fingers at typical, slow and cold and without the buffer13 bypass, so these differences are not the replica's alone. At fast VB13 and VG reach 1 % after the LO envelope is within 1 dB, because an error of 1 % in a bias current moves the LO level by far less than 1 dB. The wake-up row is taken on the LO envelope and the I/Q phase.

The same bench runs a second 20 ns transient at 85 C with the corner's models and supply, IREF off, EN low and the inputs still driven. The power-down currents are listed in the following table. The cold column uses the cold corner's models and 1.08 V at 85 C, as the powerdown bench does, and is the first power-down run of the final cell with those models. It equals the slow column, because the two corners differ only in temperature.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| power-down current, bias cell, 85 C (uA) | 0.39 | 0.10 | 1.52 | 0.10 |
| power-down current, bias cell and four buffers, 85 C (uA) | 0.39 | 0.10 | 1.53 | 0.10 |

The bias cell and the four buffers stay within the specification's 2 uA for the whole IP at every corner, and the fast models give the highest current (1.53 uA, against 1.54 uA before). The typical models give 0.39 uA, against 0.53 uA before.

## 4 Not run

The chain bench, the powerdown bench and the crossings were not run with the three-instance replica, so the chain's wake-up and power with it are not recorded here. The delay of the enable follows the rppd and cap_cmim corners and the inverter threshold, and reads 2.2 to 4.6 ns over the four corners. The current units use m copies, which share one mismatch draw. The bias cell draws 2.52 mA at typical, over the 1.5 mA of the power budget, because of the 1.07 mA VB26 replica and the 265 uA rail (see the failure note "bias: the cell draws 2.5 mA against its 1.5 mA budget"). A smaller VB26 replica lengthens the wake-up further, because its current alone charges the input couplings of buffer26 (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up").
