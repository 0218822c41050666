# doubler_core

## 1 Design

The core doubles the 13 GHz I and Q from the two buffer13 stages to a 26 GHz quadrature pair. It contains four double-balanced, voltage-mode passive-mixer quads of sg13_lv nMOS switches (I·I, Q·Q, I·Q and Q·I on their gate and signal ports). The I·I outputs are joined to the Q·Q outputs with crossed polarity, which cancels their DC and leaves +cos 2wt on OIP/OIN. The I·Q and Q·I outputs are joined in phase and give sin 2wt on OQP/OQN. With I leading Q by 90 deg at 13 GHz, OQ lags OI by 90 deg at 26 GHz, and OIP, OQP, OIN, OQN step by a 90 deg lag each.

Each 13 GHz phase has one gate branch (cap_cmim in series, rppd to VG) and one signal branch (cap_cmim in series, rppd to VSS). Each phase drives two gate ports and two signal ports, so I and Q see equal loads. The switches are biased at VG = Vth + Vov from an sg13_lv replica in the bias cell and stay in triode over the whole cycle. Each output node has a 75 fF cap_cmim to VSS, which with the 1.5 nH output tank sets the node's impedance at 26 GHz to about 25 to 27 ohm per side at a capacitive angle near 53 deg (section 4). The output common mode is held at VSS by the centre tap of the output tank, which is placed in the top level.

The switches are 0.25 um long. Against 0.13 um this lowers the gain error that the switch nonlinearity gives the sin output by about a third (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"), and their lower threshold gives VG more headroom at cold. The VG replica is kept at 0.13 um. Its threshold sits about 0.135 V above the switches' at every corner, and its overdrive changes less with temperature, so the switch overdrive stays at 0.37 V at typical, slow and fast and falls only to 0.31 V at cold.

The I·Q and Q·I quads are 5 % narrower than the I·I and Q·Q quads. The switches' odd-order nonlinearity makes the sin output 3 to 6 % larger than the cos output over the corners when the drive is clean, and the narrower sin quads take that out. The asymmetry is fixed and the same on every part. It is part of the design and is not a trim.

The I/Q phase error of the first cut (-2.0 deg at typical, -3.3 deg at slow) came from the drive and not from the core. The core's own port current puts 39 GHz onto the 13 GHz ports, and the capacitive collector impedance of the first buffer13 at 39 GHz turned it into a 39 GHz voltage in quadrature with the drive. Such a component moves dtheta by about 4·h3 in radians, where an in-phase one moves g by 4·h3 (see the failure note "doubler_core: the 39 GHz on the drive sets the phase error"). buffer13 now holds the 39 GHz at the ports to 0.07 to 0.25 %, and dtheta stays between -0.08 and +0.19 deg at every corner with the detuned tank (section 5).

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
| switch, I·I and Q·Q (M1 to M8) | 8 | sg13_lv_nmos w 6 um, l 0.25 um, ng 3 | about 350 ohm at Vov 0.37 V, core output 0.35 mA per side at typical |
| switch, I·Q and Q·I (M9 to M16) | 8 | sg13_lv_nmos w 5.7 um, l 0.25 um, ng 3 | 5 % narrower, cancels the sin output's gain error |
| dummy, I·I and Q·Q rows (MD1 to MD4) | 4 | as M1, all pins to VSS | one at each end of the row |
| dummy, I·Q and Q·I rows (MD5 to MD8) | 4 | as M9, all pins to VSS | one at each end of the row |
| gate coupling (CGip, CGin, CGqp, CGqn) | 4 | cap_cmim 13.5 x 13.5 um (276 fF) | about 0.8 of the collector swing onto four gates |
| gate feed (RGip, RGin, RGqp, RGqn) | 4 | rppd w 1 um, l 5.5 um (about 1.5 kohm) | time constant about 0.5 ns with the gate node |
| signal coupling (CSip, CSin, CSqp, CSqn) | 4 | cap_cmim 25.6 x 25.6 um (0.99 pF) | 12 ohm at 13 GHz against the port load |
| signal feed (RSip, RSin, RSqp, RSqn) | 4 | rppd w 1 um, l 7.5 um (about 2 kohm) | holds the signal ports at VSS |
| output detuning (CTip, CTin, CTqp, CTqn) | 4 | cap_cmim 7 x 7 um (75 fF) | tank angle near 53 deg capacitive, where buffer26's area draw moves only the amplitude |

The schematic carries no wire-load capacitors, because the core is drawn and every bench simulates its extracted netlist (the layout note of the doubler core gives its floorplan and extracted net capacitances). The VG branch of the bias cell is listed in the following table. MNG changed from the first cut, and the unit and switch geometry follow the rest of the bias cell's mirror.

| device | size | reason |
|---|---|---|
| MNG | sg13_lv_nmos w 5 um, l 0.13 um, ng 1 | replica, switch Vov 0.37 V at 0.5 mA, flat over typ, slow and fast |
| MPOG | sg13_lv_pmos w 20 um, l 0.6 um, ng 4, m 16 | 16 units of 31.25 uA, 0.5 mA |
| MPSG | sg13_lv_pmos w 256 um, l 0.13 um, ng 8 | EN series switch |
| MNPD1 | sg13_lv_nmos w 1 um, l 0.13 um, ng 1 | pulls VG to VSS with EN low |
| CWVG | cparasitic 5 fF | bias wire |

## 4 Output tank

One `ind_ct` of 1.5 nH (differential, Q 15 at 26 GHz, k 0.5) is placed across each output pair with its centre tap to VSS (ltank in the top level). The output nodes carry no damping resistor. Their loss is the input conductance of buffer26 (about 9 mS per side), the switches and the inductor, and the 75 fF cap_cmim puts the node on the capacitive side of resonance.

The angle is chosen against the kit's area draw on buffer26's HBTs. The 12 instances of each side share one base voltage, so their input admittance scales with the sum of their areas and changes along its own angle of about 64 deg. A node whose impedance has the opposite angle turns such a change into amplitude only. One buffer26 HBT instance at area 1.1 changes the chain's phase error by -0.056 deg with the first damped tank (20.7 ohm at -9.6 deg) and by +0.002 deg with this tank, in transient runs of the mismatch deck with every draw off. Small-signal runs at the same operating point give 0.075 deg per fF of capacitance on one output node, against 0.096 deg per fF before.

A conductance on the node moves its phase more than it did with the damped tank, about 0.6 deg per mS on one side against 0.1 deg per mS. The switches' own mismatch is small enough that the whole IP apart from the upconverter gates gives 0.02 deg of phase sigma ("Design-review runs at typical", section 7).

## 5 Performance over the corners

The figures in the following table come from benches/blocks/doubler_core_tb.sp, run by `signoff sim signoff/lo_doubler.toml core_block --corner CORNER` at CORNER = typ, slow, fast and cold, one corner per run, after `make netlists layout model`. The core is simulated from its extracted layout and the other cells from their schematic netlists. The four pads are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models (`drive13`), two buffer13 cells (with the emitter bypass) and their 0.52 nH inductors drive the core, the bias cell gives VG and buffer26's biases at trim code 4, and each detuned 1.5 nH tank carries a buffer26 cell with the upconverter gates as ten one-finger instances per gate (`lo_load`). The bench still places l26 = 0.47 nH on the LO pins, not the 0.42 nH of the top level. VDD is ideal. Tones are taken by a DFT over the last 26 periods of 13 GHz of a 5 ns run. The tank impedance is half the differential impedance of the I tank from an AC run at the operating point.

| figure | typ | slow | fast | cold | target |
|---|---|---|---|---|---|
| Vth (6 um switch, linear extrapolation at 10 mV) | 0.399 V | 0.411 V | 0.389 V | 0.502 V | |
| VG from the bias cell | 0.782 V | 0.808 V | 0.766 V | 0.842 V | |
| Vov | 0.383 V | 0.397 V | 0.377 V | 0.339 V | |
| gate peak a, worst phase | 133.6 mV | 125.6 mV | 134.0 mV | 118.5 mV | |
| signal peak A, worst phase | 169.2 mV | 156.0 mV | 173.4 mV | 146.9 mV | |
| triode margin, Vov - 50 mV - a - A/2 | 115 mV | 144 mV | 106 mV | 97 mV | at least 0 |
| 39/13 GHz at the gate ports, worst phase | 0.11 % | 0.14 % | 0.20 % | 0.25 % | 0.3 % |
| 39/13 GHz at the signal ports, worst phase | 0.07 % | 0.14 % | 0.16 % | 0.25 % | 0.3 % |
| OIP, OIN | 9.07, 8.99 mV | 5.93, 5.91 mV | 11.82, 11.72 mV | 8.31, 8.26 mV | |
| OQP, OQN | 9.21, 9.02 mV | 6.00, 5.84 mV | 11.99, 11.83 mV | 8.59, 8.43 mV | |
| tank impedance per side at 26 GHz | 25.6 ohm | 25.0 ohm | 24.8 ohm | 23.0 ohm | at most 30 ohm |
| tank phase at 26 GHz | -54.0 deg | -57.1 deg | -49.3 deg | -52.1 deg | |
| core output current per side (OIP over the tank) | 354 uA | 237 uA | 476 uA | 360 uA | 0.5 mA |
| gain error, abs(OQ)/abs(OI) - 1 | +0.98 % | -0.05 % | +1.20 % | +2.72 % | about 2 % |
| dtheta | +0.19 deg | +0.17 deg | +0.08 deg | -0.08 deg | at most 1.5 deg |
| sequence error of OIP, OQP, OIN, OQN | 0.98 deg | 1.05 deg | 0.68 deg | 0.74 deg | |
| image ratio at the core outputs | -45.8 dB | -56.5 dB | -44.4 dB | -37.4 dB | -32 dB, aim -35 dB |

dtheta follows the chain's convention (the phase of OI less that of OQ, less the nearest quadrature), so exchanging I and Q flips its sign. The sequence error is taken on the single-ended nodes, so it also holds the imbalance between the P and N node of each pair, and it reads 0.7 to 1.1 deg where abs(dtheta) is at most 0.19 deg. One corner takes about 85 s of one core.

The former table of this section was taken on the same bench before this round's changes: without the buffer13 bypass, with the four-instance VB26 replica and with the upconverter gates as one ten-finger instance per gate. Against it the gate peak at typical rose from 114.1 to 133.6 mV and the signal peak from 138.5 to 169.2 mV, and the core output rose from 6.98 to 9.07 mV on OIP (2.3 dB), from 5.29 to 5.93 mV at slow (1.0 dB, with Vov up from 0.370 to 0.397 V), from 7.88 to 11.82 mV at fast (3.5 dB) and from 6.67 to 8.31 mV at cold (1.9 dB). The triode margin fell by 23 mV at typical and stays above 95 mV at every corner. The gain error moved up by 1.3 to 3.1 points, because g rises with the drive (section 6), and it is +2.72 % at cold, over the 2 % target (see the failure note "doubler_core: gain error of +2.7 % at cold with the bypassed buffer13"). The image ratio is still -37.4 dB there.

With the damped 0.70 nH tank and an 80 fF capacitor in place of each buffer26 input, an earlier version of the same bench gave dtheta of -0.60 to -1.03 deg and an image of -37.6 to -44.3 dB over the corners. The detuned tank and the real buffer26 load moved dtheta by +0.77 to +0.97 deg over the corners, and in the chain's mismatch deck with every draw off the tank alone moved the phase error from -0.62 to +0.09 deg at typical. The cause has not been isolated. The 5 % width difference between the cos and sin quads gives their outputs different admittances, which a detuned tank can turn into a phase difference.

## 6 Overdrive and drive sweep

benches/blocks/doubler_core_sweep.sp holds the bias cell, two buffer13 cells with their 0.52 nH inductors, the extracted core and its detuned 1.5 nH tanks, but VG comes from a bench source through 5 ohm in place of the bias output, and each tank node carries 80 fF of cparasitic in place of buffer26 (the bench has no buffer26 and no upconverter load). It sweeps Vov from 0.25 to 0.45 V in steps of 0.05 V and scales the EMF of all four sources by 0.8, 1.0 and 1.2, which moves the gate and signal peaks together. Vov is taken from the threshold that the bench extracts at each corner. The tables below come from `signoff sim signoff/lo_doubler.toml core_sweep --corner CORNER` at CORNER = typ, slow, fast and cold, one corner per run, after `make netlists layout model`, on the schematic netlists of buffer13 and the bias cell and the extracted core, with buffer13 in its present form (emitter bypass). Each of the fifteen points takes about 45 s of one core. The bias cell's own VG output is loaded by its replica alone in this bench, so its Vov, quoted above each table, is not the Vov of section 5.

The results at typical, where the threshold is 0.399 V and the bias cell's own VG would give Vov = 0.383 V, are listed in the following table. The drives are 80, 100 and 120 % of the nominal EMF.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -31.6 to -25.6 | 1.053 to 1.107 | +0.57 to +1.55 | 19.0 | -100 |
| 0.30 | -38.7 to -26.8 | 1.023 to 1.095 | +0.37 to +0.87 | 16.4 | -15 |
| 0.35 | -47.5 to -30.3 | 1.000 to 1.062 | +0.41 to +0.51 | 13.5 | 65 |
| 0.40 | -45.0 to -36.2 | 0.986 to 1.030 | +0.53 to +0.71 | 10.9 | 139 |
| 0.45 | -42.2 to -37.7 | 0.980 to 1.007 | +0.78 to +0.95 | 8.8 | 208 |

The results at slow, where the threshold is 0.411 V and the bias cell's own VG would give Vov = 0.398 V, are listed in the following table.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -35.8 to -27.2 | 1.032 to 1.089 | +0.42 to +1.17 | 11.7 | -73 |
| 0.30 | -45.5 to -29.0 | 1.009 to 1.073 | +0.32 to +0.65 | 10.4 | 4 |
| 0.35 | -45.6 to -32.9 | 0.992 to 1.045 | +0.35 to +0.42 | 8.9 | 78 |
| 0.40 | -47.7 to -39.2 | 0.983 to 1.021 | +0.42 to +0.58 | 7.5 | 148 |
| 0.45 | -45.4 to -37.6 | 0.977 to 1.004 | +0.58 to +0.74 | 6.3 | 214 |

The results at fast, where the threshold is 0.389 V and the bias cell's own VG would give Vov = 0.377 V, are listed in the following table.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -29.6 to -24.5 | 1.068 to 1.123 | +0.44 to +1.54 | 27.1 | -106 |
| 0.30 | -36.2 to -25.7 | 1.031 to 1.109 | +0.20 to +0.68 | 22.7 | -18 |
| 0.35 | -47.9 to -29.4 | 1.003 to 1.070 | +0.25 to +0.42 | 18.1 | 65 |
| 0.40 | -44.4 to -35.9 | 0.988 to 1.031 | +0.49 to +0.78 | 14.1 | 140 |
| 0.45 | -40.9 to -37.5 | 0.982 to 1.006 | +0.98 to +1.12 | 10.9 | 209 |

The results at cold, where the threshold is 0.502 V and the bias cell's own VG would give Vov = 0.340 V, are listed in the following table.

| Vov (V) | image (dB) | g | dtheta (deg) | output at nominal drive (mV) | triode margin at nominal drive (mV) |
|---|---|---|---|---|---|
| 0.25 | -33.7 to -25.0 | 1.042 to 1.118 | +0.21 to +0.77 | 16.1 | -47 |
| 0.30 | -41.9 to -27.5 | 1.016 to 1.088 | +0.15 to +0.27 | 13.0 | 37 |
| 0.35 | -46.8 to -31.6 | 1.000 to 1.054 | +0.20 to +0.53 | 10.2 | 113 |
| 0.40 | -43.1 to -36.3 | 0.992 to 1.030 | +0.49 to +0.80 | 7.9 | 183 |
| 0.45 | -41.7 to -39.2 | 0.989 to 1.016 | +0.87 to +1.03 | 6.2 | 248 |

dtheta stays between +0.15 and +1.55 deg over the whole sweep at all four corners, and between +0.2 and +0.8 deg at Vov 0.35 and 0.40 V. It is positive everywhere with the 80 fF stand-in, where the core_block bench with the real buffer26 reads -0.08 to +0.19 deg, so the load's admittance moves it. g falls as Vov rises and rises with the drive. At nominal drive it crosses 1 between Vov = 0.35 and 0.40 V at slow, between 0.40 and 0.45 V at typical and fast, and at 0.45 V at cold, where the former tables, taken without the bypass on the damped 0.70 nH tank and the schematic core, put the crossing between 0.30 and 0.35 V. The image ratio misses -32 dB at 18 of the 60 points, all at Vov 0.35 V or below and all with g above 1.05. 15 of them have a negative triode margin. The output falls roughly as 1/Vov, which is the trade that section 7 describes.

## 7 Limitations

The core's output current is 237 to 476 uA per side over the corners (354 uA at typical), still short of the 0.5 mA that the LO doubler architecture (section 3) aims for. The drive that buffer13 can give the always-on quads is the limit (see the failure note "doubler_core: the output current stays near 0.26 mA"), and this round's changes, the buffer13 emitter bypass above all, raised it by 1.0 to 3.5 dB (section 5). buffer26 must be sized for about 5.9 mV per side at slow.

The gain error spans -0.05 % at slow to +2.72 % at cold, where it is over the 2 % target. The bypass raised the drive, and g rises with the drive (section 6). A higher overdrive at cold would lower g but also the output.

The 39 GHz at the gate and signal ports is 0.07 to 0.25 % over the corners, within the 0.3 % that the architecture allots. The tank's angle is set against the input admittance of the present buffer26, so it must be checked again when buffer26's HBTs or bias change. The core_block bench still carries l26 = 0.47 nH, and the sweep bench carries an 80 fF stand-in in place of buffer26. The wake-up of the coupling networks, mismatch and the crossings were not run with these benches.
