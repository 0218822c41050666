# buffer13: 13 GHz input buffer

## 1 Design

buffer13 takes one differential 13 GHz input (I or Q) at the pads and drives the doubler core. It is a pseudo-differential common-emitter pair of npn13G2 (Nx=5, 3.3 mA each at typical) with an 11 ohm rppd in each emitter. Each collector sits on a series load: an rppd from VDD to the LDP or LDN port, and a lumped inductor outside the cell from that port to the collector (OUTP or OUTN). The two transistors are separate instances.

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

Two devices are shared by both sides: CLD, a cap_cmim of 20 x 20 um (0.6 pF) from LDP to LDN, and CD, a cap_cmim of 14 x 14 um (0.3 pF) from VB13 to VSS. Estimated wire loads (cparasitic) are 5 fF on INP, OUTP and LDP and 2 fF on the base of each side.

## 4 Performance over the corners

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/buffer13_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer13_block --corner C` for each corner C. Both buffers (I and Q) are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models (`drive13`), with Q 90 deg behind I. They carry the doubler core with its 0.70 nH tanks, and each tank node carries 80 fF of cparasitic as a stand-in for the input of the new buffer26, which is not in the bench. The bias cell at trim code 4 gives VB13 and VG. VDD is ideal. Tones come from a DFT over the last 26 periods of 13 GHz of a 5 ns run. The collector impedance comes from an AC run at the operating point with a differential probe across the I collectors.

| figure | typ | slow | fast | cold | target |
|---|---|---|---|---|---|
| pad swing, IN_IP | 166 mV | 170 mV | 162 mV | 171 mV | |
| base swing, worst side | 66.8 mV | 69.0 mV | 64.8 mV | 70.7 mV | at most 70 mV |
| collector swing, I and Q | 146 mV | 143 mV | 142 mV | 128 mV | |
| 39/13 GHz at the collectors, worst of four | 0.19 % | 0.11 % | 0.32 % | 0.18 % | |
| 39/13 GHz at the core gate nodes, worst of four | 0.20 % | 0.12 % | 0.33 % | 0.19 % | 0.3 % |
| 39/13 GHz at the core signal nodes, worst of four | 0.22 % | 0.11 % | 0.39 % | 0.16 % | 0.3 % |
| VCE minimum, four transistors | 0.79 V | 0.72 V | 0.89 V | 0.74 V | at least 0.4 V |
| VCE maximum | 1.14 V | 1.05 V | 1.23 V | 1.05 V | under 1.5 V |
| collector peak to VSS | 1.15 V | 1.06 V | 1.25 V | 1.06 V | at most 1.45 V |
| X13, load DC drop | 0.199 V | 0.161 V | 0.218 V | 0.151 V | about 0.2 V |
| collector DC current, per transistor | 3.29 mA | 2.46 mA | 3.94 mA | 2.31 mA | about 3.5 mA |
| VB13 | 0.891 V | 0.835 V | 0.942 V | 0.929 V | |
| S11, I and Q differential port at 13 GHz | -24.4 dB | -22.0 dB | -25.4 dB | -21.9 dB | at most -10 dB |
| collector zero-phase frequency, differential | 13.18 GHz | 12.89 GHz | 13.38 GHz | 12.69 GHz | 13 GHz |
| loaded Q at the collector | 2.0 | 2.5 | 1.6 | 1.9 | 3 or more |
| collector impedance at 13 GHz, differential | 116 ohm | 143 ohm | 95 ohm | 112 ohm | |
| collector impedance at 39 GHz, differential | 27 ohm | 25 ohm | 28 ohm | 25 ohm | |

The fast and cold columns are the 39 GHz runs that the design review (R2) asks for.

## 5 Limitations

The collector current falls from 3.29 mA at typical to 2.46 mA at slow and 2.31 mA at cold, which follows the VB13 replica current of the bias cell at 1.08 V. At cold the base swing is 70.7 mV, just over the 70 mV target.

The core's always-on quads are most of the collector load, so the loaded Q stays at 1.6 to 2.5 and under the 3 of the LO doubler architecture (section 3). The 0.2 pF tuning capacitors hold the 39 GHz at the core ports to 0.11 to 0.39 %. It is over 0.3 % only at fast (see the failure note "buffer13: 39 GHz at the core ports at fast"). Raising them further lowers the inductor's parallel resistance and with it the drive to the core.

The neutralization was checked against regeneration in one variant of the deck run directly in ngspice at typical and fast, with the core's switches shrunk to 0.3 um so that they hardly load the ports. The collector node then tunes to 15.3 and 16.1 GHz, its impedance keeps a positive real part, and the transient shows no oscillation. Mismatch, the wake-up and the crossings were not run with this bench. The chain bench covers the S11 and VCE rows at every corner, but it has not been run with this design.
