# buffer13: 13 GHz input buffer

## 1 Design

buffer13 takes one differential 13 GHz input (I or Q) at the pads and drives the doubler core. It is a pseudo-differential common-emitter pair of npn13G2 (Nx=4, 2.5 mA each) with a 16 ohm rppd in each emitter. Each collector sits on a series load: an rppd from VDD to the LDP or LDN port, and a lumped inductor outside the cell from that port to the collector (OUTP or OUTN). The two transistors are separate instances.

Each input is matched by a series cap_cmim from the pad (0.6 pF, DC block) into a node that holds an 80 ohm rppd shunt to VB13. That node drives the base through a capacitive divider (75 fF over 55 fF plus the transistor's own input), so the base sees about 0.4 of the pad voltage. The two shunts and the two base feeds meet at VB13, which is a virtual ground for the differential signal and sets the base bias. A 0.3 pF decap holds VB13 for common-mode currents.

The input match follows the resistive bias-resistor match of the source thesis ("5G - Millimetre-Wave Frequency Doubler", section 7.3). The divider is added here because the base must see less than the pad. A single series capacitor into a shunt resistor at the base cannot do this, because every real part of the port then appears at the base (see the failure note "buffer13: a series capacitor into a base shunt cannot step the pad down").

A 0.6 pF cap_cmim across each load resistor takes the resistor out of the tank at 13 GHz while it keeps its 0.2 V DC drop (see the failure note "buffer13: the series R-L load cannot reach a loaded Q of 3"). Behind the real core, though, the collector node is loaded mostly by the core's ports, and the 1.38 nH inductor tunes it near 18.5 GHz at a loaded Q of 0.67 (section 4).

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |
| INP, INN | input | pad pins, AC-coupled inside the cell |
| OUTP, OUTN | output | collectors, to the doubler core and the lower end of the inductors |
| LDP, LDN | inout | load resistor nodes, to the upper end of the inductors |
| VB13 | input | base bias from the bias block replica, about 0.89 V at typical |

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l = 1.38 nH, q = 12 and f = 13 GHz.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances.

| device | type | size | reason |
|---|---|---|---|
| Q1 | npn13G2 | Nx=4 | 2.5 mA, the bias replica's current density |
| RE1 | rppd | w 20 um, l 0.96 um | 16 ohm, and a 5 um wide copy gives the replica's 64 ohm |
| RL1 | rppd | w 8 um, l 2.2 um | 80 ohm, 0.2 V drop at 2.5 mA |
| CL1 | cap_cmim | 20 x 20 um | 0.6 pF bypass of RL1 |
| CS1 | cap_cmim | 20 x 20 um | 0.6 pF DC block, 20 ohm at 13 GHz, small enough for VB13 to recharge at wake-up |
| RSH1 | rppd | w 4 um, l 0.96 um | 80 ohm, the real part of the match |
| CT1 | cap_cmim | 7 x 7 um | 75 fF, divider top, sets the port reactance |
| CB1 | cap_cmim | 6 x 6 um | 55 fF, divider bottom, sets the base swing |
| RB1 | rppd | w 1 um, l 1.66 um | 500 ohm base feed |
| CD | cap_cmim | 14 x 14 um | 0.3 pF VB13 decap, shared by both sides |

Estimated wire loads (cparasitic) are 5 fF on INP, OUTP and LDP and 2 fF on the base of each side.

## 4 Performance at typical

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/buffer13_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer13_block --corner typ` (tt, 1.2 V, 27 C). Both buffers (I and Q) are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models, with Q 90 deg behind I. They carry their real load: the doubler core with its 0.62 nH tanks, two buffer26 cells with their inductors and the upconverter gates, and the bias cell at trim code 4, which also gives VB13. VDD is ideal. Tones come from a DFT over the last 26 periods of 13 GHz of a 5 ns run. The collector impedance comes from an AC run at the operating point with a differential probe across the I collectors.

| figure | value | target |
|---|---|---|
| pad swing, IN_IP | 167 mV peak | |
| base swing, worst side | 66.9 mV peak | at most 70 mV |
| collector swing, I and Q | 176 mV peak | 250 to 300 mV |
| 39/13 GHz at the collectors, worst of four | 2.52 % | |
| 39/13 GHz at the core gate nodes, worst of four | 2.52 % | at most 0.3 % |
| 39/13 GHz at the core signal nodes, worst of four | 2.58 % | at most 0.3 % |
| VCE minimum, four transistors | 0.74 V | at least 0.4 V |
| VCE maximum | 1.16 V | at most 1.5 V |
| collector peak to VSS | 1.17 V | at most 1.45 V |
| X13, load DC drop | 0.225 V | about 0.2 V |
| collector DC current, per transistor | 2.51 mA | 2.5 mA |
| VB13 | 0.891 V | |
| S11, I and Q differential port at 13 GHz | -24.0 dB | at most -10 dB, aim -15 dB |
| collector zero-phase frequency, differential | 18.5 GHz | 13 GHz |
| loaded Q at the collector | 0.67 | at least 3 |
| collector impedance at 13 GHz, differential | 166 ohm, +26 deg | |
| collector impedance at 39 GHz, differential | 142 ohm | |

The chain bench at typical reads the same S11 (-24.0 dB).

## 5 Limitations

Behind the real core the collector swing, the tuning and the 39 GHz content miss their targets at typical (see the failure note "buffer13: collector not tuned at 13 GHz behind the real core"). The core loads each collector with about 133 ohm, which holds the swing to 176 mV and the loaded Q under 1. Most of the 39 GHz is the core's own port current and not distortion of buffer13. A variant of the deck run directly in ngspice, with each core port replaced by a linear load of the same size, gave 0.24 % at the collector. The image ratio at typical still meets its limit (-35.1 dB at the core outputs).

Corners were not run with this bench since the divider and the input capacitors were resized, and mismatch and the wake-up were not run with it. The chain bench covers them.
