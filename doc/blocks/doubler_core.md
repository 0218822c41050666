# doubler_core

## 1 Design

The core doubles the 13 GHz I and Q from the two buffer13 stages to a 26 GHz quadrature pair. It contains four double-balanced, voltage-mode passive-mixer quads of sg13_lv nMOS switches (I·I, Q·Q, I·Q and Q·I on their gate and signal ports). The I·I outputs are joined to the Q·Q outputs with crossed polarity, which cancels their DC and leaves +cos 2wt on OIP/OIN. The I·Q and Q·I outputs are joined in phase and give sin 2wt on OQP/OQN. With I leading Q by 90 deg at 13 GHz, OQ lags OI by 90 deg at 26 GHz, and OIP, OQP, OIN, OQN step by a 90 deg lag each.

Each 13 GHz phase has one gate branch (cap_cmim in series, rppd to VG) and one signal branch (cap_cmim in series, rppd to VSS). Each phase drives two gate ports and two signal ports, so I and Q see equal loads. The switches are biased at VG = Vth + Vov and stay in triode over the whole cycle, which the I/Q balance needs because the crossed join cancels the signal-port term only for a conductance linear in the gate and channel voltages. The output common mode is held at VSS by the centre tap of the output tank, which is placed in the top level.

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

The device sizes are listed in the following table.

| device | count | size | reason |
|---|---|---|---|
| switch | 16 | sg13_lv_nmos 2 um / 0.13 um, ng 1 | about 525 ohm at Vov 0.4 V, so the core output resistance and the load on each port are near 130 ohm |
| dummy | 8 | as the switch, all pins to VSS | one at each end of every quad row |
| gate coupling | 4 | cap_cmim 9.8 x 9.8 um (146 fF) | about 0.9 of the port swing onto four gates |
| gate feed | 4 | rppd 1 x 11.4 um (about 3 kohm) | corner near 0.4 GHz, time constant 0.45 ns |
| signal coupling | 4 | cap_cmim 25.6 x 25.6 um (0.99 pF) | 12 ohm at 13 GHz against the 130 ohm port load |
| signal feed | 4 | rppd 1 x 7.5 um (about 2 kohm) | holds the signal ports at VSS |
| output padding | 4 | cap_cmim 10 x 10 um (151 fF) | node capacitance at least 5 times the buffer26 input |
| wire load | 12 | cparasitic 5 fF | gate, signal and output nets |

The thesis on the millimetre-wave frequency doubler (sections 5.4 and 5.5) keeps the switches small, because a higher Ron and less parasitic capacitance make the output phase less sensitive to device mismatch. Here the width is bounded from below by the output resistance that the tank needs and from above by the load that the always-on quads put on the 13 GHz ports (Ron/4 per port). Widths from 0.5 to 4 um were simulated with the prototype bench. 2 um gave the best image ratio with an output above 10 mV per side.

## 4 Output tank

One `ind_ct` of 0.375 nH (differential, Q 15 at 26 GHz) is placed across each output pair with its centre tap to VSS. With the padding, the switches and the buffer26 stand-in (a 100 fF cap_cmim in series into 60 fF), each output node carries 201 fF, which tunes the tank to 25.9 GHz. The stand-in is 0.19 of the node capacitance.

Note that `ind_ct` in spice/lumped.spice couples its halves with the dot polarity that subtracts the mutual inductance for a differential current. With k = 0.5 the pair then sees a third of l and a Q of 5. The testbenches use k = 0, which gives l and Q 15 exactly. The top level must do the same until the model is corrected.

## 5 Performance at typical

The figures in the following table come from benches/blocks/doubler_core_tb.sp at tt, 1.2 V, 27 C, on the netlist that xschem writes from xschem/doubler_core.sch. Each port is driven by an ideal 13 GHz sine of 275 mV peak on 1.0 V through 150 ohm, with I leading Q by 90 deg. VG is 0.935 V through 5 ohm. The DFT runs over 13 periods of 13 GHz (3 to 4 ns).

| figure | value |
|---|---|
| Vth (sg13_lv 2 um, linear extrapolation at 10 mV) | 0.535 V |
| Vov at VG = 0.935 V | 0.400 V |
| collector swing (IP, QP) | 126 mV peak |
| gate peak a at the switches | 109 mV |
| signal peak A at the switches | 123 mV |
| triode margin, Vov - 50 mV - a - A/2 | 179 mV |
| 39 GHz at gate and signal node | 0.75 % and 0.79 % |
| 26 GHz amplitude OIP, OIN, OQP, OQN | 12.6, 12.6, 12.7, 12.7 mV peak |
| g = abs(OQ)/abs(OI) | 1.009 |
| phase OQ against OI | -88.85 deg |
| dtheta | +1.15 deg |
| image ratio | -39.1 dB |
| 13 GHz feedthrough, OI and OQ | -60.2 and -60.0 dBc |
| sequence error (OIP, OQP, OIN, OQN) | 1.15 deg |
| tank centre frequency | 25.9 GHz |
| loaded Q of the output tank | 3.3 |
| node capacitance per output | 201 fF |

With VG at 0.8 V, as first proposed for the bench, Vov would be only 0.265 V. The bias block must therefore give VG near 0.935 V at typical for a Vov of 0.4 V.

## 6 Overdrive and drive sweep

benches/blocks/doubler_core_sweep.sp sweeps Vov from 0 to 0.4 V in steps of 0.1 V (VG = Vth + Vov with Vth from the same replica) and the drive by 0.8, 1.0 and 1.2. The gate and signal branches share one port per phase, so the drive factor moves the gate peak and the signal peak together. The results at tt, 1.2 V, 27 C are listed in the following table (amplitude per side of OI).

| Vov (V) | drive | a (mV) | A (mV) | OI (mV) | g | dtheta (deg) | image (dB) |
|---|---|---|---|---|---|---|---|
| 0.0 | 0.8 | 149 | 166 | 27.0 | 0.990 | -0.63 | -42.6 |
| 0.0 | 1.0 | 185 | 207 | 38.5 | 0.963 | -0.60 | -34.1 |
| 0.0 | 1.2 | 221 | 247 | 50.9 | 0.940 | -0.53 | -30.1 |
| 0.1 | 0.8 | 134 | 151 | 26.1 | 1.080 | 0.09 | -28.3 |
| 0.1 | 1.0 | 169 | 189 | 37.1 | 1.084 | 0.05 | -27.9 |
| 0.1 | 1.2 | 204 | 228 | 48.8 | 1.078 | 0.11 | -28.5 |
| 0.2 | 0.8 | 116 | 131 | 19.9 | 1.062 | 0.88 | -30.2 |
| 0.2 | 1.0 | 148 | 166 | 29.6 | 1.094 | 0.93 | -26.8 |
| 0.2 | 1.2 | 181 | 203 | 40.2 | 1.119 | 0.93 | -24.9 |
| 0.3 | 0.8 | 99 | 112 | 12.8 | 1.022 | 1.03 | -37.0 |
| 0.3 | 1.0 | 127 | 142 | 20.1 | 1.045 | 1.39 | -32.0 |
| 0.3 | 1.2 | 155 | 175 | 28.7 | 1.074 | 1.65 | -28.3 |
| 0.4 | 0.8 | 86 | 97 | 7.8 | 1.002 | 0.75 | -43.7 |
| 0.4 | 1.0 | 109 | 123 | 12.6 | 1.009 | 1.15 | -39.1 |
| 0.4 | 1.2 | 134 | 150 | 18.5 | 1.023 | 1.58 | -34.9 |

Only Vov = 0.4 V keeps the image ratio under -32 dB over the drive range. Below it, the gate swing reaches the curved part of the switch conductance near threshold (its slope falls by a quarter between 0.85 and 0.6 V) and g moves by 2 to 12 %. Note that Vov = 0.3 V at nominal drive meets a + A/2 at most Vov - 50 mV and still gives only -32.0 dB, so that rule alone is not enough. At Vov = 0.4 V the remaining error grows with the square of the drive, which points to the 39 GHz content of the drive (section 7).

## 7 Targets not met

The targets in the following table are not met at typical with the 150 ohm stand-in for buffer13.

| target | value reached | cause |
|---|---|---|
| output at least 50 mV peak per side | 12.6 mV | the always-on quads load each port with about Ron/4 (130 ohm), so the collectors fall to 126 mV, and the tank divides the output against the core's own 130 ohm |
| gate peak a 150 to 200 mV | 109 mV | low collector swing |
| signal peak A 200 to 300 mV | 123 mV | low collector swing |
| loaded tank Q at most 2 | 3.3 | Q 2 needs a core output resistance near 60 ohm, which would load each port with 60 ohm |
| dtheta within the 1.5 deg budget with margin | 1.15 deg | 0.75 % of 39 GHz on the drive from the core's own port current in the flat 150 ohm source; half the drive gives 0.29 deg |

The port load and the output resistance are the same Ron/4, so a lighter load on buffer13 and a lower tank Q cannot both be had in this topology. Reaching 250 mV at the ports would need about 2 mA peak of 13 GHz current per collector into 130 ohm. The figures must be taken again with buffer13 in place, because its tuned load has far less impedance at 39 GHz than the stand-in. Corners, mismatch and the wake-up time of the coupling networks were not simulated.
