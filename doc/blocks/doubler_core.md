# doubler_core

## 1 Design

The core doubles the 13 GHz I and Q from the two buffer13 stages to a 26 GHz quadrature pair. It contains four double-balanced, voltage-mode passive-mixer quads of sg13_lv nMOS switches (I·I, Q·Q, I·Q and Q·I on their gate and signal ports). The I·I outputs are joined to the Q·Q outputs with crossed polarity, which cancels their DC and leaves +cos 2wt on OIP/OIN. The I·Q and Q·I outputs are joined in phase and give sin 2wt on OQP/OQN. With I leading Q by 90 deg at 13 GHz, OQ lags OI by 90 deg at 26 GHz, and OIP, OQP, OIN, OQN step by a 90 deg lag each.

Each 13 GHz phase has one gate branch (cap_cmim in series, rppd to VG) and one signal branch (cap_cmim in series, rppd to VSS). Each phase drives two gate ports and two signal ports, so I and Q see equal loads. The switches are biased at VG = Vth + Vov from an sg13_lv replica in the bias cell and stay in triode over the whole cycle. Each output node has a 75 fF cap_cmim to VSS, which with the 1.5 nH output tank sets the node's impedance at 26 GHz to about 25 to 27 ohm per side at a capacitive angle near 53 deg (section 4). The output common mode is held at VSS by the centre tap of the output tank, which is placed in the top level.

The switches are 0.25 um long. Against 0.13 um this lowers the gain error that the switch nonlinearity gives the sin output by about a third (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"), and their lower threshold gives VG more headroom at cold. The VG replica is kept at 0.13 um. Its threshold sits about 0.135 V above the switches' at every corner, and its overdrive changes less with temperature, so the switch overdrive stays at 0.37 V at typical, slow and fast and falls only to 0.31 V at cold.

The I·Q and Q·I quads are 5 % narrower than the I·I and Q·Q quads. The switches' odd-order nonlinearity makes the sin output 3 to 6 % larger than the cos output over the corners when the drive is clean, and the narrower sin quads take that out. The asymmetry is fixed and the same on every part. It is part of the design and is not a trim.

The I/Q phase error of the first cut (-2.0 deg at typical, -3.3 deg at slow) came from the drive and not from the core. The core's own port current puts 39 GHz onto the 13 GHz ports, and the capacitive collector impedance of the first buffer13 at 39 GHz turned it into a 39 GHz voltage in quadrature with the drive. Such a component moves dtheta by about 4·h3 in radians, where an in-phase one moves g by 4·h3 (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"). buffer13 now holds the 39 GHz at the ports to 0.1 to 0.4 %, and dtheta stays between -0.06 and +0.25 deg at every corner with the detuned tank.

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

The device sizes are listed in the following table. The layout draws each switch and each dummy as one sg13_lv_nmos of three fingers.

| device | count | size | reason |
|---|---|---|---|
| switch, I·I and Q·Q (M1 to M8) | 8 | sg13_lv_nmos w 6 um, l 0.25 um, ng 3 | about 350 ohm at Vov 0.37 V, core output 0.26 mA per side at typical |
| switch, I·Q and Q·I (M9 to M16) | 8 | sg13_lv_nmos w 5.7 um, l 0.25 um, ng 3 | 5 % narrower, cancels the sin output's gain error |
| dummy, I·I and Q·Q rows (MD1 to MD4) | 4 | as M1, all pins to VSS | one at each end of the row |
| dummy, I·Q and Q·I rows (MD5 to MD8) | 4 | as M9, all pins to VSS | one at each end of the row |
| gate coupling (CGip, CGin, CGqp, CGqn) | 4 | cap_cmim 13.5 x 13.5 um (276 fF) | about 0.8 of the collector swing onto four gates |
| gate feed (RGip, RGin, RGqp, RGqn) | 4 | rppd w 1 um, l 5.5 um (about 1.5 kohm) | time constant about 0.5 ns with the gate node |
| signal coupling (CSip, CSin, CSqp, CSqn) | 4 | cap_cmim 25.6 x 25.6 um (0.99 pF) | 12 ohm at 13 GHz against the port load |
| signal feed (RSip, RSin, RSqp, RSqn) | 4 | rppd w 1 um, l 7.5 um (about 2 kohm) | holds the signal ports at VSS |
| output detuning (CTip, CTin, CTqp, CTqn) | 4 | cap_cmim 7 x 7 um (75 fF) | tank angle near 53 deg capacitive, where buffer26's area draw moves only the amplitude |

The schematic carries no wire-load capacitors, because the core is drawn and every bench simulates its extracted netlist (the layout note of the doubler core gives its floorplan and extracted net capacitances). The VG branch of the bias cell is listed in the following table. Only MNG changed from the first cut.

| device | size | reason |
|---|---|---|
| MNG | sg13_lv_nmos w 5 um, l 0.13 um, ng 1 | replica, switch Vov 0.37 V at 0.5 mA, flat over typ, slow and fast |
| MPOG | sg13_lv_pmos w 10 um, l 0.3 um, ng 2, m 16 | 16 units of 31.25 uA, 0.5 mA |
| MPSG | sg13_lv_pmos w 64 um, l 0.13 um, ng 1 | EN series switch |
| MNPD1 | sg13_lv_nmos w 1 um, l 0.13 um, ng 1 | pulls VG to VSS with EN low |
| CWVG | cparasitic 5 fF | bias wire |

## 4 Output tank

One `ind_ct` of 1.5 nH (differential, Q 15 at 26 GHz, k 0.5) is placed across each output pair with its centre tap to VSS (ltank in the top level). The output nodes carry no damping resistor. Their loss is the input conductance of buffer26 (about 9 mS per side), the switches and the inductor, and the 75 fF cap_cmim puts the node on the capacitive side of resonance.

The angle is chosen against the kit's area draw on buffer26's HBTs. The 12 instances of each side share one base voltage, so their input admittance scales with the sum of their areas and changes along its own angle of about 64 deg. A node whose impedance has the opposite angle turns such a change into amplitude only. One buffer26 HBT instance at area 1.1 changes the chain's phase error by -0.056 deg with the first damped tank (20.7 ohm at -9.6 deg) and by +0.002 deg with this tank, in transient runs of the mismatch deck with every draw off. Small-signal runs at the same operating point give 0.075 deg per fF of capacitance on one output node, against 0.096 deg per fF before.

A conductance on the node moves its phase more than it did with the damped tank, about 0.6 deg per mS on one side against 0.1 deg per mS. The switches' own mismatch is small enough that the whole IP apart from the upconverter gates gives 0.02 deg of phase sigma ("Design-review runs at typical", section 7).

## 5 Performance over the corners

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/doubler_core_tb.sp, run by `signoff sim signoff/lo_doubler.toml core_block --corner typ,slow,fast,cold -j 1`. The four pads are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models (`drive13`), two buffer13 cells with their 0.52 nH inductors drive the core, the bias cell gives VG and buffer26's biases at trim code 4, and each tank carries a buffer26 cell with its 0.47 nH inductors and the upconverter gates (`lo_load`). VDD is ideal. Tones are taken by a DFT over the last 26 periods of 13 GHz of a 5 ns run. The tank impedance is half the differential impedance of the I tank from an AC run at the operating point.

| figure | typ | slow | fast | cold | target |
|---|---|---|---|---|---|
| Vth (6 um switch, linear extrapolation at 10 mV) | 0.399 V | 0.411 V | 0.389 V | 0.502 V | |
| VG from the bias cell | 0.771 V | 0.781 V | 0.758 V | 0.808 V | |
| Vov | 0.372 V | 0.370 V | 0.369 V | 0.306 V | |
| gate peak a, worst phase | 114.1 mV | 114.5 mV | 107.5 mV | 102.2 mV | |
| signal peak A, worst phase | 138.5 mV | 136.5 mV | 132.9 mV | 121.8 mV | |
| triode margin, Vov - 50 mV - a - A/2 | 138 mV | 137 mV | 145 mV | 93 mV | at least 0 |
| 39/13 GHz at the gate ports, worst phase | 0.20 % | 0.12 % | 0.33 % | 0.19 % | 0.3 % |
| 39/13 GHz at the signal ports, worst phase | 0.22 % | 0.11 % | 0.39 % | 0.16 % | 0.3 % |
| OIP, OIN | 6.98 mV | 5.29 mV | 7.88 mV | 6.67 mV | |
| OQP, OQN | 6.88 mV | 5.22 mV | 7.73 mV | 6.68 mV | |
| tank impedance per side at 26 GHz | 27.0 ohm | 27.0 ohm | 25.7 ohm | 24.7 ohm | at most 30 ohm |
| tank phase at 26 GHz | -52.5 deg | -56.4 deg | -47.5 deg | -51.9 deg | |
| core output current per side (OIP over the tank) | 258 uA | 196 uA | 307 uA | 270 uA | 0.5 mA |
| gain error, abs(OQ)/abs(OI) - 1 | -1.39 % | -1.37 % | -1.94 % | +0.09 % | about 2 % |
| dtheta | +0.04 deg | +0.16 deg | -0.06 deg | +0.25 deg | at most 1.5 deg |
| image ratio at the core outputs | -43.1 dB | -43.1 dB | -40.2 dB | -53.2 dB | -32 dB, aim -35 dB |

dtheta follows the chain's convention (the phase of OI less that of OQ, less the nearest quadrature), so exchanging I and Q flips its sign. The sequence error of OIP, OQP, OIN, OQN equals abs(dtheta) at every corner. One corner takes about 70 s of one core.

With the damped 0.70 nH tank and an 80 fF capacitor in place of each buffer26 input, the same bench gave dtheta of -0.60 to -1.03 deg and an image of -37.6 to -44.3 dB over the corners. The new tank and load move dtheta by +0.77 to +0.97 deg over the corners, and in the chain's mismatch deck with every draw off the tank alone moved the phase error from -0.62 to +0.09 deg at typical. The cause has not been isolated. The 5 % width difference between the cos and sin quads gives their outputs different admittances, which a detuned tank can turn into a phase difference.

## 6 Overdrive and drive sweep

benches/blocks/doubler_core_sweep.sp holds the same neighbours and load, but VG comes from a bench source through 5 ohm in place of the bias output. It sweeps Vov from 0.25 to 0.45 V in steps of 0.05 V and scales the EMF of all four sources by 0.8, 1.0 and 1.2, which moves the gate and signal peaks together. It is run by `signoff sim signoff/lo_doubler.toml core_sweep --corner C` at typ, slow and cold, on the schematic. Each of its fifteen points takes about 40 s of one core. The tables below were taken with the damped 0.70 nH tank and the 80 fF stand-in, and have not been run again with the detuned tank.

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

The core's output current is 196 to 307 uA per side over the corners (258 uA at typical), short of the 0.5 mA that the LO doubler architecture (section 3) aims for. The drive that buffer13 can give the always-on quads is the limit (see the failure note "doubler_core: the output current stays near 0.26 mA"). buffer26 must be sized for about 5.3 mV per side at slow.

The gain error spans -1.9 % at fast to +0.1 % at cold. Section 6 shows that a lower overdrive would raise the output, but it would also raise g at cold, where the replica's overdrive is lowest.

The 39 GHz at the signal ports is 0.39 % at fast, over the 0.3 % that the architecture allots, and gives the largest dtheta (-1.03 deg). The tank's angle is set against the input admittance of the present buffer26, so it must be checked again when buffer26's HBTs or bias change. The wake-up of the coupling networks and the crossings were not run with these benches.
