# buffer13: 13 GHz input buffer

## 1 Design

buffer13 takes one differential 13 GHz input (I or Q) at the pads and drives the doubler core. It is a pseudo-differential common-emitter pair of npn13G2 (Nx=4, 2.5 mA each) with a 16 ohm rppd in each emitter. Each collector sits on a series load: an rppd from VDD to the LDP or LDN port, and a lumped inductor outside the cell from that port to the collector (OUTP or OUTN). The two transistors are separate instances.

Each input is matched by a series cap_cmim from the pad (2 pF, DC block) into a node that holds an 80 ohm rppd shunt to VB13. That node drives the base through a capacitive divider (75 fF over 340 fF plus the transistor's own input), so the base sees about a seventh of the pad voltage. The two shunts and the two base feeds meet at VB13, which is a virtual ground for the differential signal and sets the base bias. A 0.3 pF decap holds VB13 for common-mode currents.

The input match follows the resistive bias-resistor match of the source thesis ("5G - Millimetre-Wave Frequency Doubler", section 7.3). The divider is added here because the base must see much less than the pad. A single series capacitor into a shunt resistor at the base cannot do this, because every real part of the port then appears at the base (see the failure note buffer13-match-stepdown).

A 0.6 pF cap_cmim across each load resistor takes the resistor out of the tank at 13 GHz while it keeps its 0.2 V DC drop. Without it the 80 ohm resistor holds the collector node below a loaded Q of 1 (see the failure note buffer13-load-q). With it, the collector inductor of 1.38 nH (Q 12 at 13 GHz) tunes the node to 13.0 GHz with a loaded Q of 4.6.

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
| RE1 | rppd | w 20 um, l 0.96 um | 16 ohm; a 5 um wide copy gives the replica's 64 ohm |
| RL1 | rppd | w 8 um, l 2.2 um | 80 ohm, 0.2 V drop at 2.5 mA |
| CL1 | cap_cmim | 20 x 20 um | 0.6 pF bypass of RL1, loaded Q above 3 |
| CS1 | cap_cmim | 36.5 x 36.5 um | 2 pF DC block, 6 ohm at 13 GHz |
| RSH1 | rppd | w 4 um, l 0.96 um | 80 ohm, the real part of the match |
| CT1 | cap_cmim | 7 x 7 um | 75 fF, divider top, sets the port reactance |
| CB1 | cap_cmim | 15 x 15 um | 340 fF, divider bottom, sets the base swing |
| RB1 | rppd | w 1 um, l 1.66 um | 500 ohm base feed, 0.3 ns with the divider |
| CD | cap_cmim | 14 x 14 um | 0.3 pF VB13 decap, shared by both sides |

Estimated wire loads (cparasitic) are 5 fF on INP, OUTP and LDP and 2 fF on the base of each side.

## 4 Performance at typical

The testbench is benches/blocks/buffer13_tb.sp. Each input is driven from 50 ohm through the `bondwire` model with the `pad` model at the pin, at a source EMF of 252 mV peak per side (-5 dBm per differential port). VB13 comes from a replica in the testbench (npn13G2 Nx=1 diode at 0.625 mA with a 64 ohm rppd) through 5 ohm. VDD is ideal.

The doubler core is not yet connected. Each collector is loaded by a stand-in of the core input: 100 fF to VSS, 2 kohm to VSS through a 10 pF DC block (the core takes no DC from the collector), and a 10 fF cparasitic.

Figures come from a transient of 6 ns, of which the last 2 ns (26 periods) are taken by a DFT over whole 13 GHz periods. The loaded Q and the tuning come from an AC sweep of the collector impedance of the P side in the same deck, with Q = (f0/2)|dphi/df| at the zero-phase frequency f0. The run was the xschem netlist of xschem/buffer13.sch, with the typical model lines (mos_tt, res_typ, cap_typ, hbt_typ, 27 C, vdd = 1.2 V) and the netlist placed ahead of the testbench, run by `ngspice -b` from a folder that holds the project's spice/ directory.

The results of that run at typical are listed in the following table. Both sides read the same to the digits shown.

| figure | value | target |
|---|---|---|
| pad swing, per side | 159 mV peak | |
| base swing, per side | 21.4 mV peak | at most 70 mV |
| collector swing, per side | 279 mV peak | 250 to 300 mV |
| third harmonic at the collector (39/13 GHz) | 0.016 % | at most 0.3 % |
| VCE minimum | 0.65 V | at least 0.4 V |
| VCE maximum | 1.23 V | |
| collector peak to VSS | 1.26 V | at most 1.45 V |
| collector DC current, per transistor | 2.49 mA | 2.5 mA |
| VB13 | 0.894 V | |
| S11, differential port at 13 GHz | -28.1 dB | at most -10 dB, aim -15 dB |
| collector tank resonance | 13.01 GHz | 13 GHz |
| loaded Q at the collector | 4.6 | at least 3 |
| collector inductor | 1.38 nH, Q 12 at 13 GHz | |

## 5 Limitations

Every row of section 4 is met at typical with the stand-in load. The figures will move once the real core replaces the stand-in: the inductor value must then be retuned to the core's input capacitance, and the base divider (CB) to the collector swing.

Corners were not closed. The same testbench was run once at slow (ss, wcs, 1.08 V, 85 C), fast (ff, bcs, 1.32 V, -40 C) and cold (ss, wcs, 1.08 V, -40 C) for information. The collector swing read 265, 287 and 296 mV, S11 -23.7, -28.1 and -23.4 dB, the minimum VCE 0.53, 0.77 and 0.50 V, the collector peak at most 1.40 V (fast), and the third harmonic at most 0.05 %. Mismatch, the wake-up and the chain were not run.
