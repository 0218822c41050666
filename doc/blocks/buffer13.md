# buffer13: 13 GHz input buffer

## 1 Design

buffer13 takes one differential 13 GHz input (I or Q) at the pads and drives the doubler core. It is a pseudo-differential common-emitter pair of npn13G2 (Nx=5, 3.3 mA each at typical) with an 11 ohm rppd in each emitter. Each collector sits on a series load: an rppd from VDD to the LDP or LDN port, and a lumped inductor outside the cell from that port to the collector (OUTP or OUTN). The two transistors are separate instances.

Each emitter also has a second 11 ohm rppd (RY1, RY2) to a bypass node, and one 4.1 pF cap_cmim (CY) joins the two bypass nodes. The middle of CY is a virtual ground for the differential 13 GHz drive, so each emitter sees its 11 ohm resistor in parallel with 11 ohm and about 8 pF (1.5 ohm at 13 GHz), which is about half the degeneration. The 26 GHz common mode that the core's ports draw finds no path through CY and keeps the whole 11 ohm, and CY carries no DC, so the collector current is unchanged. The bypass is there because the core's output goes as the product of its gate and signal swings, which both come from the buffer13 collector, so every dB of collector swing gives about two at the core output. In the line-up study of the core output level ("Doubler core output level: line-up study", section 3) the bypass raised the core output by 3.6 dB at typical and 3.0 dB at slow. The study bypassed each emitter to VSS through its own 8 pF, which is the same for the differential drive as the single capacitor across the emitters.

Each input is matched by a series cap_cmim from the pad (0.6 pF, DC block) into a node that holds an 80 ohm rppd shunt to VB13. That node drives the base through a capacitive divider (75 fF over 55 fF plus the transistor's own input), so the base sees about 0.4 of the pad voltage. The two shunts and the two base feeds meet at VB13, which is a virtual ground for the differential signal and sets the base bias. A 0.3 pF decap holds VB13 for common-mode currents. The input match follows the resistive bias-resistor match of the source thesis ("5G - Millimetre-Wave Frequency Doubler", section 7.3), with the divider added because the base must see less than the pad.

The two load resistors are joined at LDP and LDN by one 0.6 pF cap_cmim. For the differential signal this puts both resistors at the virtual ground, as a single shared resistor of half the value would, so they keep their 0.2 V DC drop and do not damp the tank. The cell keeps separate LDP and LDN pins, because other benches of the project use them. A 0.2 pF cap_cmim from each collector to VSS tunes the node with the 0.52 nH inductor to 13 GHz and gives the 39 GHz that the core's ports draw a low impedance (about 13 ohm per side). A 10 fF cap_cmim from each collector to the opposite base cancels part of the transistor's base-collector feedback, which loads the collector. In a variant of the core_block deck run directly in ngspice at typical it raised the collector impedance at 13 GHz from 54 to 61 ohm per side.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| INP, INN | input | pad pins, AC-coupled inside the cell |
| OUTP, OUTN | output | collectors, to the doubler core and the lower end of the inductors |
| LDP, LDN | inout | load resistor nodes, to the upper end of the inductors |
| VB13 | input | base bias from the bias block replica, about 0.89 V at typical |

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l = 0.52 nH (l13), q = 12 and f = 13 GHz.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances (Q2, RE2 and so on).

| device | type | size | reason |
|---|---|---|---|
| Q1 | npn13G2 | Nx=5 | 3.3 mA at typical from the replica's VB13 |
| RE1 | rppd | w 20 um, l 0.6 um | 11 ohm, sets the current against the replica's 63 ohm |
| RL1 | rppd | w 10 um, l 1.92 um | 57 ohm, 0.2 V drop at typical |
| CS1 | cap_cmim | 20 x 20 um | 0.6 pF DC block, 20 ohm at 13 GHz |
| RSH1 | rppd | w 4 um, l 0.96 um | 80 ohm, the real part of the match |
| CT1 | cap_cmim | 7 x 7 um | 75 fF, divider top, sets the port reactance |
| CB1 | cap_cmim | 6 x 6 um | 55 fF, divider bottom, sets the base swing |
| RB1 | rppd | w 1 um, l 1.66 um | 500 ohm base feed |
| CC1 | cap_cmim | 11.5 x 11.5 um | 0.2 pF collector tuning, low 39 GHz impedance |
| CN1 | cap_cmim | 2.5 x 2.5 um | 10 fF from OUTP to the base of Q2, partial neutralization |
| RY1 | rppd | w 20 um, l 0.6 um | 11 ohm from the emitter to the bypass node, halves the 13 GHz degeneration with CY |

Three devices are shared by both sides. They are listed in the following table.

| device | type | size | reason |
|---|---|---|---|
| CLD | cap_cmim | 20 x 20 um | 0.6 pF from LDP to LDN, puts the load resistors at the differential virtual ground |
| CD | cap_cmim | 14 x 14 um | 0.3 pF from VB13 to VSS, holds VB13 for common-mode currents |
| CY | cap_cmim | 52 x 52 um | 4.1 pF between the bypass nodes, about 8 pF per side for the differential drive and an open circuit for the 26 GHz common mode |

Estimated wire loads (cparasitic) are 5 fF on INP, OUTP and LDP and 2 fF on the base of each side.

## 4 Performance over the corners

The figures in the following table come from benches/blocks/buffer13_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer13_block --corner CORNER` at CORNER = typ, slow, fast and cold, one corner per run, after `make netlists layout model`. buffer13 and the bias cell are simulated from their schematic netlists and the core from its extracted layout. Both buffers (I and Q) are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models (`drive13`), with Q 90 deg behind I. They carry the doubler core with its detuned 1.5 nH tanks, and each tank node carries 80 fF of cparasitic as a stand-in for the input of buffer26, which is not in the bench. The bias cell at trim code 4 gives VB13 and VG. VDD is ideal. Tones come from a DFT over the last 26 periods of 13 GHz of a 5 ns run, and the DC collector current is the mean over the same window, so it is taken under drive. The collector impedance comes from an AC run at the operating point with a differential probe across the I collectors.

| figure | typ | slow | fast | cold | target |
|---|---|---|---|---|---|
| pad swing, IN_IP | 166 mV | 171 mV | 162 mV | 171 mV | |
| base swing, worst side | 65.5 mV | 67.4 mV | 63.4 mV | 69.2 mV | at most 70 mV |
| collector swing, I, worst side | 185 mV | 168 mV | 193 mV | 159 mV | |
| collector swing, Q, QP side | 184 mV | 167 mV | 193 mV | 158 mV | |
| 39/13 GHz at the collectors, worst of four | 0.12 % | 0.15 % | 0.20 % | 0.26 % | |
| 39/13 GHz at the core gate nodes, worst of four | 0.11 % | 0.14 % | 0.20 % | 0.25 % | 0.3 % |
| 39/13 GHz at the core signal nodes, worst of four | 0.07 % | 0.14 % | 0.16 % | 0.25 % | 0.3 % |
| VCE minimum, four transistors | 0.75 V | 0.67 V | 0.84 V | 0.67 V | at least 0.4 V |
| VCE maximum | 1.15 V | 1.03 V | 1.26 V | 1.02 V | under 1.5 V |
| collector peak to VSS | 1.18 V | 1.06 V | 1.29 V | 1.04 V | at most 1.45 V |
| X13, load DC drop | 0.208 V | 0.189 V | 0.224 V | 0.197 V | about 0.2 V |
| collector DC current, per transistor | 3.45 mA | 2.88 mA | 4.05 mA | 3.01 mA | about 3.5 mA |
| VB13 | 0.893 V | 0.848 V | 0.942 V | 0.949 V | |
| S11, I differential port at 13 GHz | -24.1 dB | -21.8 dB | -25.1 dB | -21.6 dB | at most -10 dB |
| S11, Q differential port at 13 GHz | -24.1 dB | -21.8 dB | -25.1 dB | -21.6 dB | at most -10 dB |
| collector zero-phase frequency, differential | 12.41 GHz | 12.13 GHz | 12.61 GHz | 11.93 GHz | 13 GHz |
| collector impedance phase at 13 GHz, differential | -11.8 deg | -20.8 deg | -6.4 deg | -19.8 deg | |
| loaded Q at the collector | 2.2 | 2.6 | 1.8 | 2.0 | 3 or more |
| collector impedance at 13 GHz, differential | 118 ohm | 134 ohm | 99 ohm | 104 ohm | |
| collector impedance at 39 GHz, differential | 23 ohm | 21 ohm | 24 ohm | 21 ohm | |

The former table of this note was taken without the bypass, on the schematic core and on the damped 0.70 nH core tank, so a comparison with it mixes the three changes. Against it the collector swing at typical rose from 146 to 185 mV, and the DC collector current under drive rose from 3.29 to 3.45 mA at typical, 2.46 to 2.88 mA at slow and 2.31 to 3.01 mA at cold. The bypass leaves the quiescent current unchanged, so the rise under drive is most likely the larger base-emitter swing, rectified by the transistor's exponential. The base swing is now within the 70 mV target at every corner. A copy of the deck at typical with CY taken out, run directly in ngspice, gave 149 mV of collector swing against 185 mV with it (1.9 dB), at the same collector tuning. The effect of the bypass alone on the core output is given in the line-up study (section 3).

## 5 Limitations

The collector's zero-phase frequency is 11.9 to 12.6 GHz over the corners, so the node is on the capacitive side at 13 GHz (-6 to -21 deg). The drawn core's port capacitance moves it, and the bypass does not (see the failure note "buffer13: the collector tunes below 13 GHz on the extracted core"). The impedance at 13 GHz stays at 99 to 134 ohm differential.

The core's always-on quads are most of the collector load, so the loaded Q stays at 1.8 to 2.6 and under the 3 of the LO doubler architecture (section 3). The 0.2 pF tuning capacitors hold the 39 GHz at the core ports to 0.07 to 0.25 %, within 0.3 % at every corner. The former table, on the schematic core and without the bypass, read 0.39 % at fast (see the failure note "buffer13: 39 GHz at the core ports at fast"). The schematic core with the bypass still reads 0.35 % at typical, so the drop comes mostly from the drawn core (see the failure note "buffer13: the collector tunes below 13 GHz on the extracted core"). Raising them further lowers the inductor's parallel resistance and with it the drive to the core.

The neutralization was checked against regeneration, before the bypass was added, in one variant of the deck run directly in ngspice at typical and fast, with the core's switches shrunk to 0.3 um so that they hardly load the ports. The collector node then tuned to 15.3 and 16.1 GHz, its impedance kept a positive real part, and the transient showed no oscillation. That check has not been repeated with the bypass. Mismatch, the wake-up and the crossings were not run with this bench. The chain bench covers the S11 and VCE rows at every corner, but it has not been run with the bypass.
