# doubler_core

## 1 Design

The core doubles the 13 GHz I and Q from the two buffer13 stages to a 26 GHz quadrature pair. It contains four double-balanced, voltage-mode passive-mixer quads of sg13_lv nMOS switches (I·I, Q·Q, I·Q and Q·I on their gate and signal ports). The I·I outputs are joined to the Q·Q outputs with crossed polarity, which cancels their DC and leaves +cos 2wt on OIP/OIN. The I·Q and Q·I outputs are joined in phase and give sin 2wt on OQP/OQN. With I leading Q by 90 deg at 13 GHz, OQ lags OI by 90 deg at 26 GHz, and OIP, OQP, OIN, OQN step by a 90 deg lag each.

Each 13 GHz phase has one gate branch (cap_cmim in series, rppd to VG) and one signal branch (cap_cmim in series, rppd to VSS). Each phase drives two gate ports and two signal ports, so I and Q see equal loads. The switches are biased at VG = Vth + Vov from an sg13_lv replica in the bias cell and stay in triode over the whole cycle. Each output node has its own rppd to VSS, which holds the tank to at most 30 ohm per side at 26 GHz. The output common mode is held at VSS by that resistor and by the centre tap of the output tank, which is placed in the top level.

The switches are 0.25 um long. Against 0.13 um this lowers the gain error that the switch nonlinearity gives the sin output by about a third (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"), and their lower threshold gives VG more headroom at cold. The VG replica is kept at 0.13 um. Its threshold sits about 0.135 V above the switches' at every corner, and its overdrive changes less with temperature, so the switch overdrive stays at 0.37 V at typical, slow and fast and falls only to 0.31 V at cold.

The I·Q and Q·I quads are 5 % narrower than the I·I and Q·Q quads. The switches' odd-order nonlinearity makes the sin output 3 to 6 % larger than the cos output over the corners when the drive is clean, and the narrower sin quads take that out. The asymmetry is fixed and the same on every part. It is part of the design and is not a trim.

The I/Q phase error of the first cut (-2.0 deg at typical, -3.3 deg at slow) came from the drive and not from the core. The core's own port current puts 39 GHz onto the 13 GHz ports, and the capacitive collector impedance of the first buffer13 at 39 GHz turned it into a 39 GHz voltage in quadrature with the drive. Such a component moves dtheta by about 4·h3 in radians, where an in-phase one moves g by 4·h3 (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"). buffer13 now holds the 39 GHz at the ports to 0.1 to 0.4 %, and dtheta stays between -0.60 and -1.03 deg at every corner.

## 2 Ports

The ports are listed in the following table in netlist order.

| port | direction | function |
|---|---|---|
| VSS | supply | ground, switch bulk |
| IP, IN, QP, QN | input | buffer13 collectors, 13 GHz, DC about 1.0 V |
| VG | input | switch gate bias, Vth + Vov from the bias block |
| OIP, OIN | output | cos 2wt, tank across the pair, centre tap to VSS |
| OQP, OQN | output | sin 2wt, tank across the pair, centre tap to VSS |

## 3 Devices

The device sizes are listed in the following table. The layout draws each switch and each dummy as one sg13_lv_nmos of three fingers. The schematic carries no wire loads, because the drawn core's wiring comes from its extraction.

| device | count | size | reason |
|---|---|---|---|
| switch, I·I and Q·Q (M1 to M8) | 8 | sg13_lv_nmos w 6 um, l 0.25 um, ng 3 | about 350 ohm at Vov 0.37 V, core output 0.26 mA per side at typical |
| switch, I·Q and Q·I (M9 to M16) | 8 | sg13_lv_nmos w 5.7 um, l 0.25 um, ng 3 | 5 % narrower, cancels the sin output's gain error |
| dummy, I·I and Q·Q rows (MD1 to MD4) | 4 | as M1, all pins to VSS | two at each end of the row, next to the 6 um end switches |
| dummy, I·Q and Q·I rows (MD5 to MD8) | 4 | as M9, all pins to VSS | two at each end of the row, outside MD1 to MD4 |
| gate coupling (CGip, CGin, CGqp, CGqn) | 4 | cap_cmim 13.5 x 13.5 um (276 fF) | about 0.8 of the collector swing onto four gates |
| gate feed (RGip, RGin, RGqp, RGqn) | 4 | rppd w 1 um, l 5.5 um (about 1.5 kohm) | time constant about 0.5 ns with the gate node |
| signal coupling (CSip, CSin, CSqp, CSqn) | 4 | cap_cmim 25.6 x 25.6 um (0.99 pF) | 12 ohm at 13 GHz against the port load |
| signal feed (RSip, RSin, RSqp, RSqn) | 4 | rppd w 1 um, l 7.5 um (about 2 kohm) | holds the signal ports at VSS |
| output damping (RDip, RDin, RDqp, RDqn) | 4 | rppd w 10 um, l 1.3 um (about 41 ohm) | tank at most 30 ohm per side at slow |

The VG branch of the bias cell is listed in the following table. Only MNG changed from the first cut.

| device | size | reason |
|---|---|---|
| MNG | sg13_lv_nmos w 5 um, l 0.13 um, ng 1 | replica, switch Vov 0.37 V at 0.5 mA, flat over typ, slow and fast |
| MPOG | sg13_lv_pmos w 10 um, l 0.3 um, ng 2, m 16 | 16 units of 31.25 uA, 0.5 mA |
| MPSG | sg13_lv_pmos w 64 um, l 0.13 um, ng 1 | EN series switch |
| MNPD1 | sg13_lv_nmos w 1 um, l 0.13 um, ng 1 | pulls VG to VSS with EN low |
| CWVG | cparasitic 5 fF | bias wire |

## 4 Output tank

One `ind_ct` of 0.70 nH (differential, Q 15 at 26 GHz, k 0.5) is placed across each output pair with its centre tap to VSS (ltank in the top level). With the damping resistors the node's impedance at 26 GHz is 22.2 to 29.4 ohm per side over the corners, so a 1 fF difference between the I and Q tanks moves the I/Q phase by at most about 0.28 deg.

The benches of this block load each output node with 80 fF of cparasitic and no buffer26. This is a stand-in for the input of the cascoded buffer26, which is mostly HBT base capacitance with a positive conductance. Every figure in sections 4 to 6 is taken with this stand-in, and it must be taken again once the new buffer26 is in place.

## 5 Performance over the corners

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/doubler_core_tb.sp, run by `signoff sim signoff/lo_doubler.toml core_block --corner C` for each corner C. The four pads are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models (`drive13`), two buffer13 cells with their 0.52 nH inductors drive the core, the bias cell gives VG at trim code 4, and each tank carries the buffer26 stand-in. VDD is ideal. Tones are taken by a DFT over the last 26 periods of 13 GHz of a 5 ns run. The tank impedance is half the differential impedance of the I tank from an AC run at the operating point.

| figure | typ | slow | fast | cold | target |
|---|---|---|---|---|---|
| Vth (6 um switch, linear extrapolation at 10 mV) | 0.399 V | 0.411 V | 0.389 V | 0.502 V | |
| VG from the bias cell | 0.771 V | 0.781 V | 0.758 V | 0.808 V | |
| Vov | 0.372 V | 0.370 V | 0.369 V | 0.306 V | |
| gate peak a, worst phase | 114.1 mV | 114.8 mV | 107.3 mV | 102.4 mV | |
| signal peak A, worst phase | 138.7 mV | 136.8 mV | 132.9 mV | 122.2 mV | |
| triode margin, Vov - 50 mV - a - A/2 | 138 mV | 137 mV | 145 mV | 92 mV | at least 0 |
| 39/13 GHz at the gate ports, worst phase | 0.20 % | 0.12 % | 0.33 % | 0.19 % | 0.3 % |
| 39/13 GHz at the signal ports, worst phase | 0.22 % | 0.11 % | 0.39 % | 0.16 % | 0.3 % |
| OIP, OIN | 6.70 mV | 5.83 mV | 6.84 mV | 7.14 mV | |
| OQP, OQN | 6.62 mV | 5.77 mV | 6.71 mV | 7.19 mV | |
| tank impedance per side at 26 GHz | 25.7 ohm | 29.4 ohm | 22.2 ohm | 26.0 ohm | at most 30 ohm |
| tank phase at 26 GHz | -4.0 deg | -6.8 deg | -1.9 deg | -6.0 deg | |
| core output current per side (OIP over the tank) | 261 uA | 198 uA | 309 uA | 275 uA | 0.5 mA |
| gain error, abs(OQ)/abs(OI) - 1 | -1.20 % | -1.06 % | -1.92 % | +0.64 % | about 2 % |
| dtheta | -0.83 deg | -0.61 deg | -1.03 deg | -0.60 deg | at most 1.5 deg |
| image ratio at the core outputs | -40.5 dB | -42.5 dB | -37.6 dB | -44.3 dB | -32 dB, aim -35 dB |

These figures were taken while the schematic still held twelve 5 fF wire loads on the gate, signal and output nets, which have since been removed. The same core between the real buffer26 load and the upconverter gates is reported, on the schematic and on the extracted layout, in the doubler_core layout note (section 5).

dtheta follows the chain's convention (the phase of OI less that of OQ, less the nearest quadrature), so exchanging I and Q flips its sign. The sequence error of OIP, OQP, OIN, OQN equals abs(dtheta) at every corner. One corner takes about 40 s of one core.

## 6 Overdrive and drive sweep

benches/blocks/doubler_core_sweep.sp holds the same neighbours and load, but VG comes from a bench source through 5 ohm in place of the bias output. It sweeps Vov from 0.25 to 0.45 V in steps of 0.05 V and scales the EMF of all four sources by 0.8, 1.0 and 1.2, which moves the gate and signal peaks together. It is run by `signoff sim signoff/lo_doubler.toml core_sweep --corner C` at typ, slow and cold, on the schematic. Each of its fifteen points takes about 40 s of one core.

The results at typical, where the bias cell gives Vov = 0.372 V, are listed in the following table. The drives are 80, 100 and 120 % of the nominal EMF.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -38.8 to -28.5 | 1.017 to 1.078 | -0.89 to -0.38 | 11.3 | -41 |
| 0.30 | -41.3 to -31.8 | 0.994 to 1.050 | -0.99 to -0.90 | 9.3 | 36 |
| 0.35 | -41.6 to -38.2 | 0.980 to 1.017 | -1.01 to -0.76 | 7.4 | 108 |
| 0.40 | -42.1 to -36.7 | 0.973 to 0.994 | -0.82 to -0.57 | 5.9 | 176 |
| 0.45 | -39.0 to -36.1 | 0.970 to 0.980 | -0.53 to -0.41 | 4.6 | 240 |

The results at slow, where the bias cell gives Vov = 0.370 V, are listed in the following table.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -41.6 to -29.6 | 1.012 to 1.068 | -0.69 to -0.11 | 9.5 | -39 |
| 0.30 | -42.7 to -33.3 | 0.992 to 1.043 | -0.70 to -0.55 | 7.9 | 37 |
| 0.35 | -44.1 to -38.9 | 0.980 to 1.015 | -0.66 to -0.59 | 6.4 | 109 |
| 0.40 | -45.4 to -37.2 | 0.974 to 0.995 | -0.56 to -0.46 | 5.1 | 177 |
| 0.45 | -41.1 to -36.6 | 0.971 to 0.984 | -0.37 to -0.35 | 4.1 | 241 |

The results at cold, where the bias cell gives Vov = 0.306 V, are listed in the following table.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -42.6 to -29.5 | 1.007 to 1.068 | -0.74 to -0.48 | 10.0 | 6 |
| 0.30 | -43.4 to -35.6 | 0.991 to 1.032 | -0.62 to -0.56 | 7.4 | 84 |
| 0.35 | -47.0 to -41.0 | 0.983 to 1.007 | -0.34 to -0.33 | 5.4 | 155 |
| 0.40 | -51.4 to -40.1 | 0.981 to 0.995 | -0.13 to 0.04 | 4.1 | 220 |
| 0.45 | -44.2 to -39.9 | 0.980 to 0.990 | 0.03 to 0.38 | 3.1 | 281 |

With the drive clean, dtheta stays between -1.01 and +0.38 deg over the whole sweep at all three corners, so the phase error no longer grows at slow. The image ratio misses -32 dB only at points where the triode margin is negative, and there the cause is g. g falls as Vov rises and rises with the drive, and it crosses 1 between Vov = 0.30 and 0.35 V at nominal drive. The output falls roughly as 1/Vov, which is the trade that section 7 describes.

## 7 Limitations

The core's output current is 198 to 309 uA per side over the corners (261 uA at typical), short of the 0.5 mA that the LO doubler architecture (section 3) aims for. The drive that buffer13 can give the always-on quads is the limit (see the failure note "doubler_core: the output current stays near 0.26 mA"). buffer26 must be sized for about 5.8 mV per side at slow.

The gain error spans -1.9 % at fast to +0.6 % at cold. Section 6 shows that a lower overdrive would raise the output, but it would also raise g at cold, where the replica's overdrive is lowest.

The 39 GHz at the signal ports is 0.39 % at fast, over the 0.3 % that the architecture allots, and gives the largest dtheta (-1.03 deg). Mismatch, the wake-up of the coupling networks and the crossings were not run with these benches, and no figure here includes the new buffer26.
