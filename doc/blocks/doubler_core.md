# doubler_core

## 1 Design

The core doubles the 13 GHz I and Q from the two buffer13 stages to a 26 GHz quadrature pair. It contains four double-balanced, voltage-mode passive-mixer quads of sg13_lv nMOS switches (I·I, Q·Q, I·Q and Q·I on their gate and signal ports). The I·I outputs are joined to the Q·Q outputs with crossed polarity, which cancels their DC and leaves +cos 2wt on OIP/OIN. The I·Q and Q·I outputs are joined in phase and give sin 2wt on OQP/OQN. With I leading Q by 90 deg at 13 GHz, OQ lags OI by 90 deg at 26 GHz, and OIP, OQP, OIN, OQN step by a 90 deg lag each.

Each 13 GHz phase has one gate branch (cap_cmim in series, rppd to VG) and one signal branch (cap_cmim in series, rppd to VSS). Each phase drives two gate ports and two signal ports, so I and Q see equal loads. The switches are biased at VG = Vth + Vov and stay in triode over the whole cycle, which the I/Q balance needs because the crossed join cancels the signal-port term only for a conductance linear in the gate and channel voltages. The output common mode is held at VSS by the centre tap of the output tank, which is placed in the top level.

## 2 Ports

The ports are listed in the following table in netlist order.

| port | direction | function |
|---|---|---|
| VSS | supply | ground, switch bulk |
| IP, IN, QP, QN | input | buffer13 collectors, 13 GHz, DC about 0.98 V |
| VG | input | switch gate bias, Vth + Vov from the bias block |
| OIP, OIN | output | cos 2wt, tank across the pair, centre tap to VSS |
| OQP, OQN | output | sin 2wt, tank across the pair, centre tap to VSS |

## 3 Devices

The device sizes are listed in the following table.

| device | count | size | reason |
|---|---|---|---|
| switch | 16 | sg13_lv_nmos 2 um / 0.13 um, ng 1 | about 530 ohm at Vov 0.39 V, so the core output resistance and the load on each port are near 133 ohm |
| dummy | 8 | as the switch, all pins to VSS | one at each end of every quad row |
| gate coupling | 4 | cap_cmim 9.8 x 9.8 um (146 fF) | about 0.9 of the port swing onto four gates |
| gate feed | 4 | rppd 1 x 11.4 um (about 3 kohm) | corner near 0.4 GHz, time constant 0.45 ns |
| signal coupling | 4 | cap_cmim 25.6 x 25.6 um (0.99 pF) | 12 ohm at 13 GHz against the 133 ohm port load |
| signal feed | 4 | rppd 1 x 7.5 um (about 2 kohm) | holds the signal ports at VSS |
| wire load | 12 | cparasitic 5 fF | gate, signal and output nets |

The thesis on the millimetre-wave frequency doubler (sections 5.4 and 5.5) keeps the switches small, because a higher Ron and less parasitic capacitance make the output phase less sensitive to device mismatch. Here the width is bounded from below by the output resistance that the tank needs and from above by the load that the always-on quads put on the 13 GHz ports (Ron/4 per port).

## 4 Output tank

One `ind_ct` of 0.62 nH (differential, Q 15 at 26 GHz, k 0.5) is placed across each output pair with its centre tap to VSS. The output padding capacitors were removed at integration, so each output node holds the switch drains, 5 fF of wire and the input of buffer26. The AC run of section 5 puts 120 fF on each node.

Note that buffer26 has a negative input conductance at 26 GHz. The switches (about 7.5 mS per node) keep the node's net conductance positive, but the tank's loaded Q rises to 13, where the LO doubler architecture (section 3) asks for 2 or less (see the failure note "buffer26: the core tank node is regenerative without the core").

## 5 Performance at typical

The figures in the following table come from the schematic netlists (`make netlists`) and benches/blocks/doubler_core_tb.sp, run by `signoff sim signoff/lo_doubler.toml core_block --corner typ` (tt, 1.2 V, 27 C). The core sits between its real neighbours: the four pads are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models, two buffer13 cells with their 1.38 nH inductors drive it, the bias cell gives VG at trim code 4, and the tanks carry two buffer26 cells with their 0.42 nH inductors and the upconverter gates. VDD is ideal. Tones are taken by a DFT over the last 26 periods of 13 GHz of a 5 ns run. The tank figures come from an AC run at the operating point with a differential probe.

| figure | value | target |
|---|---|---|
| Vth (sg13_lv 2 um, linear extrapolation at 10 mV) | 0.535 V | |
| VG from the bias cell | 0.923 V | |
| Vov | 0.388 V | 0.35 to 0.45 V |
| collector swing (IP, QP) | 176 mV peak | |
| gate peak a, worst phase | 153 mV | 150 to 200 mV |
| signal peak A, worst phase | 173 mV | 200 to 300 mV |
| triode margin, Vov - 50 mV - a - A/2 | 99 mV | at least 0 |
| 39 GHz at gate and signal node | 2.5 % and 2.6 % | |
| 26 GHz amplitude OIP, OIN, OQP, OQN | 55.4, 55.4, 55.2, 55.2 mV peak | at least 50 mV |
| gain error, abs(OQ)/abs(OI) - 1 | -0.32 % | |
| dtheta | -2.00 deg | |
| image ratio at the core outputs | -35.1 dB | -32 dB |
| image ratio at the LO pins | -35.0 dB | -32 dB |
| LO_IP amplitude | 284 mV | 250 to 350 mV |
| sequence error (OIP, OQP, OIN, OQN) | 2.0 deg | |
| tank centre frequency | 26.06 GHz | 26 GHz |
| loaded Q of the output tank | 13.4 | at most 2 |
| node capacitance per output | 120 fF | |

dtheta follows the chain's convention (the phase of OI less that of OQ, less the nearest quadrature), so exchanging I and Q flips its sign. The same deck run directly in ngspice with the transient 4 ns longer moved no figure by more than 0.06 mV or 0.02 dB, so 5 ns is settled.

## 6 Overdrive and drive sweep

benches/blocks/doubler_core_sweep.sp holds the same neighbours, but VG comes from a bench source through 5 ohm in place of the bias output. It sweeps Vov from 0 to 0.4 V in steps of 0.1 V and scales the EMF of all four sources by 0.8, 1.0 and 1.2, which moves the gate and signal peaks together. Its fifteen points, from `signoff sim signoff/lo_doubler.toml core_sweep --corner typ` on the schematic, are tabled in the design-review runs note ("Design-review runs at typical", section 2). The main results at typical are listed in the following table.

| Vov (V) | image over the three drives (dB) | g over the three drives | triode margin at nominal drive (mV) |
|---|---|---|---|
| 0.0 | -20.5 to -25.2 | 1.115 to 1.136 | -389 |
| 0.1 | -26.3 to -27.7 | 1.037 to 1.057 | -259 |
| 0.2 | -27.9 to -30.5 | 1.048 to 1.079 | -135 |
| 0.3 | -32.1 to -33.1 | 1.022 to 1.035 | -15 |
| 0.4 | -33.8 to -38.0 | 0.986 to 0.996 | 114 |

The image ratio meets -32 dB over the whole drive range only from Vov = 0.3 V up, and with margin only at 0.4 V. The triode rule a + A/2 at most Vov - 50 mV holds at every drive only at Vov = 0.4 V. Below 0.3 V the gate swing reaches the curved part of the switch conductance near threshold and g moves by 4 to 14 %. The per-side output is largest near Vov = 0.2 V (106 mV at nominal drive against 52 mV at 0.4 V), so the conversion gain and the I/Q balance pull the overdrive in opposite directions. The bias cell gives Vov = 0.388 V at typical.

## 7 Targets not met

The targets in the following table are not met at typical between the real neighbours.

| target | value reached | cause |
|---|---|---|
| signal peak A 200 to 300 mV | 173 mV | the always-on quads load each port with about Ron/4 (133 ohm), so the collectors swing only 176 mV |
| loaded tank Q at most 2 | 13.4 | the negative input conductance of buffer26 cancels most of the switch conductance |
| 39 GHz on the drive at most 0.3 % | 2.5 % at the gates | the core's own port current, which the buffer13 collector (tuned near 18.5 GHz behind the core) does not short |

The dtheta of -2.0 deg is larger than the 1.5 deg of the image budget, and the image of -35.1 dB sits close to the -35.7 dB budget line. Corners, mismatch and the wake-up of the coupling networks were not simulated with this bench. The chain bench covers them at the specification's corners.
