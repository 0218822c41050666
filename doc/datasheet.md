# furrow-octave: quadrature 13 to 26 GHz LO doubler on IHP SG13G2

## 1 Description

furrow-octave turns differential I and Q at 13 GHz, from an off-chip synthesizer and hybrid, into a four-phase 26 GHz LO for the switch gates of a Gilbert upconverter in a 5G transmitter. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and is duty-cycled between transmit bursts from an enable pin.

The core is a symmetric, double-balanced, voltage-mode passive-mixer doubler of four sg13_lv switch quads. The quads take I·I, Q·Q, I·Q and Q·I on their gate and signal ports, so I and Q drive equal loads. The I·I and Q·Q outputs are joined with crossed polarity, which cancels DC and gives cos 2wt, and the I·Q and Q·I outputs are joined in phase, which gives sin 2wt at the same amplitude. The core's switches stay in triode over the whole cycle and carry no DC current.

Each input pair is matched and buffered by a pseudo-differential npn13G2 stage (buffer13) whose load is tuned at 13 GHz and which drives both the gate and the signal ports of the core. Its emitters are bypassed for AC by an 11 ohm rppd from each emitter and one 4.1 pF cap_cmim across them, which raises its gain at no DC current. The core's outputs sit on centre-tapped tanks that are detuned below 26 GHz. Two 26 GHz stages (buffer26) restore the level for the upconverter. Each is an npn13G2 transconductor under an sg13_lv cascode whose segments steer its current between the LO load and the supply, which sets the 3-bit amplitude trim. A bias cell turns the 20 uA reference into every bias, wakes buffer26 about 3 ns after the rest, and cuts every branch with EN low.

```
 IN_IP, IN_IN ─▶ buffer13 (I) ─┐ gate and signal   ┌─────────────────┐  tank  ┌─────────────┐
                               ├──────────────────▶│  doubler_core   │───────▶│ buffer26 (I)│──▶ LO_IP, LO_IN
 IN_QP, IN_QN ─▶ buffer13 (Q) ─┘                   │ II QQ  IQ QI    │───────▶│ buffer26 (Q)│──▶ LO_QP, LO_QN
                                                   └─────────────────┘  tank  └─────────────┘
 IREF, EN, TRIM[2:0] ─▶ bias ─▶ VB13, VG, VB26, cascode gates      decap across VDD
```

The leaves are xschem schematics with the kit's devices only. The doubler core is also drawn in Magic, and every figure of the chain is taken with its extracted netlist. The top level, `spice/lo_doubler.spice`, joins the leaves with lumped inductors of stated Q. A Verilog-A model, `model/lo_doubler.va`, stands in for the transistors in system simulations (section 7).

## 2 Ports

The ports of `lo_doubler` and of the model are listed in the following table, in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| IN_IP, IN_IN | input | I at 13 GHz, differential, 100 ohm with the bondwires and pads |
| IN_QP, IN_QN | input | Q at 13 GHz, lagging I by 90 deg |
| LO_IP, LO_IN | output | I at 26 GHz to the upconverter's LO gates |
| LO_QP, LO_QN | output | Q at 26 GHz, lagging I by 90 deg |
| EN | input | high for active, low for power-down, CMOS levels on VDD |
| TRIM2, TRIM1, TRIM0 | input | amplitude code, 0 (lowest) to 7 |
| IREF | input | 20 uA into the pin, about 0.41 V |

The top level takes three inductor values as subcircuit parameters, l13 = 0.52 nH (Q 12 at 13 GHz), ltank = 1.5 nH (centre-tapped, Q 15 at 26 GHz) and l26 = 0.41 nH (Q 15 at 26 GHz). The LO outputs rotate in the sense of the inputs: LO_IP, LO_QP, LO_IN and LO_QN follow one another by 90 deg each.

## 3 Operating conditions

The conditions of every figure in this datasheet are listed in the following table.

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V through two bondwires in parallel (0.25 nH, Q 20) |
| temperature | -40 to 85 C |
| input | -5 dBm per differential port from 50 ohm per side through a 0.5 nH bondwire (Q 20) and a 60 fF pad |
| reference | 20 uA from the bench's own rail, 1 Mohm to VSS |
| EN and TRIM drive | kit buffers (sg13g2_buf_1) on the bench's own rail |
| load | per LO pin, the upconverter's two LO gates, each ten one-finger sg13_lv nMOS of 1 um by 0.13 um, with their drains and sources held at 0.3 V |

The LO level depends on the DC level of the gates' drains and sources, and at cold the amplitude falls under 250 mV at code 7 when they sit at half the supply.

The four sign-off corners are listed in the following table.

| corner | MOS | passives and HBT | VDD | temperature |
|---|---|---|---|---|
| typ | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.08 V | 85 C |
| fast | ff | bcs | 1.32 V | -40 C |
| cold | ss | wcs | 1.08 V | -40 C |

## 4 Electrical characteristics

The figures in the following table come from `signoff run signoff/lo_doubler.toml`, run by `make check` in a clean clone of commit b11a254 with an empty HOME. The circuits are those of commit 6a843d0. The chain bench and the other benches simulate the doubler core from its extracted layout and the other leaves from their schematic netlists, with estimated wire loads and the lumped inductors, at the trim code that the chain bench's search picks at each corner. The model rows compare the Verilog-A model with the same transistor chain. The limits are the specification's, and the last two rows are the project's own. The run ends SIGNOFF OPEN, because the amplitude and phase sigma rows are held open in `signoff/pending`, and every other check passes. Where a figure has one value per pin or port, the table gives the range of the four LO pins or the worst of them, as named in the row.

| figure | typ | slow | fast | cold | limit | bench |
|---|---|---|---|---|---|---|
| trim code chosen | 7 | 7 | 1 | 7 | | chain |
| LO amplitude, single-ended peak, four pins (mV) | 296.3 to 300.1 | 129.4 to 130.2 | 309.1 to 314.0 | 267.3 to 274.4 | 250 to 350 | chain |
| image ratio (dB) | -46.4 | -55.8 | -44.2 | -38.5 | at most -32 | chain |
| I/Q phase error (deg) | 0.18 | 0.18 | 0.21 | -0.15 | | chain |
| I/Q gain error (%) | 0.91 | -0.08 | 1.19 | 2.40 | | chain |
| sequence error (deg) | 0.36 | 0.38 | 0.40 | 0.29 | at most 10 | chain |
| highest VCE, whole run with both EN edges (V) | 1.21 | 1.09 | 1.33 | 1.09 | at most 1.5 | chain |
| lowest VCE, settled (V) | 0.38 | 0.28 | 0.49 | 0.23 | | chain |
| S11 at 13 GHz, worse port (dB) | -24.1 | -21.8 | -25.1 | -21.6 | at most -10 | chain |
| wake-up (ns) | 6.62 | 8.58 | 5.23 | 9.65 | at most 10 | chain |
| wake overshoot (%) | 2.1 | 1.5 | 1.7 | 0.3 | | chain |
| active power (mW) | 39.67 | 30.60 | 50.19 | 30.48 | at most 40 at typ | chain |
| LO pin DC level, lowest pin (V) | 1.145 | 1.032 | 1.268 | 1.032 | | chain |
| 13 GHz feedthrough, highest pin (dBc) | -50.0 | -46.6 | -53.6 | -50.8 | at most -25 (stretch) | chain |
| power-down current at 85 C, reference off (uA) | 0.387 | 0.096 | 1.533 | 0.096 | at most 2 | powerdown |
| I/Q phase sigma, 30 mismatch samples (deg) | 0.611 | | | | at most 0.5 | mismatch |
| model against transistors, largest amplitude error (dB) | 0.05 | 0.03 | 0.10 | 0.37 | at most 1 | model |
| wake-up of the model (ns) | 6.85 | 8.85 | 5.42 | 9.88 | at most 10 | model |

The power-down row is taken at 85 C with each corner's models and supply, so slow and cold give the same figure. The four LO pins' DC levels agree within 0.3 mV at every corner. Two rows are unmet (section 10). The amplitude misses 250 mV at slow and, at code 7, at 85 C with typical transistors at 1.08 and 1.2 V, fast transistors at 1.08 V and slow transistors at 1.32 V. At slow, code 7 gives 129.4 to 130.2 mV. The phase sigma misses its limit with 0.611 deg. At the four sign-off corners every other row is met, and typ, fast and cold lie inside 250 to 350 mV.

The lowest VCE over the settled window is 0.23 V at cold, which is below the 0.4 V at which the fit of the npn13G2 card begins, so that figure lies outside the card's fitted range. The same holds for the 0.28 V at slow and the 0.38 V at typ. No limit applies to this row.

The drawn core alone is signed off by `signoff run signoff/doubler_core.toml`, run by the same `make check`, which ends SIGNOFF PASS. It simulates the extracted core between buffer13 and the real buffer26 with its load at code 4. Its figures are listed in the following table.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| image ratio at the core outputs (dB) | -46.8 | -56.2 | -45.7 | -37.8 | at most -32 |
| largest difference of the output nets' capacitance (fF) | 0.028 | 0.028 | 0.028 | 0.028 | at most 0.2 |
| largest difference of the gate and signal nets' capacitance (fF) | 0.165 | 0.165 | 0.165 | 0.165 | at most 0.2 |

The core's image ratio at cold comes from its gain error of 2.6 % there, which the chain carries to the LO pins (2.40 %).

## 5 Amplitude trim

buffer26 sets the LO level. Its cascode is split into a fixed signal segment of 6 units and signal and dump segments of 0.93, 2 and 4 units on TRIM0 to TRIM2, so 12.93 units carry the HBT current at every code and the share (6 + w)/12.93 reaches the LO load, w being the width of the set bits. The HBT current therefore stays the same at every code, while buffer26's input conductance, which loads the core tank, rises from 7.4 to 11.0 mS at typ from code 0 to code 7. There is no phase trim.

The small-signal gain of buffer26 from the core tank to the LO pin at 26 GHz is listed in dB in the following table. It comes from the buffer26_trim bench of the run of section 4, which drives the bias cell and both buffer26 schematics behind 30 ohm on the real tanks, with l26 = 0.41 nH and the upconverter's gates.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 23.8 | 20.2 | 27.3 | 23.9 |
| 1 | 25.1 | 21.5 | 28.6 | 25.2 |
| 2 | 26.5 | 22.9 | 29.9 | 26.6 |
| 3 | 27.5 | 23.9 | 30.9 | 27.7 |
| 4 | 28.6 | 25.0 | 32.0 | 28.8 |
| 5 | 29.5 | 25.9 | 32.9 | 29.7 |
| 6 | 30.5 | 26.8 | 33.7 | 30.7 |
| 7 | 31.2 | 27.6 | 34.4 | 31.5 |

The project's rows on the same bench hold at every corner. They are listed in the following table.

| row | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| trim range, code 7 less code 0 (dB) | 7.42 | 7.40 | 7.13 | 7.65 | at least 6 |
| largest step (dB) | 1.36 | 1.35 | 1.33 | 1.38 | at most 1.5 |
| smallest step (dB) | 0.75 | 0.76 | 0.68 | 0.80 | at least 0 |
| buffer26 input conductance, lower of codes 0 and 7 (mS) | 7.44 | 9.42 | 6.46 | 8.67 | at least 0 |

The chain's own search runs in the run of section 4, each 2 ns from the operating point with EN high and read over its last 1 ns, gave the LO amplitudes (mean of the four pins) in the following table, in mV.

| corner | codes run | amplitude (mV) |
|---|---|---|
| typ | 4, 6, 7 | 229.6, 276.7, 298.6 |
| slow | 4, 6, 7 | 98.5, 119.8, 130.1 |
| fast | 4, 2, 1 | 435.1, 356.2, 311.5 |
| cold | 4, 6, 7 | 206.5, 251.3, 273.2 |

The model's amplitude at every code is recorded in "Model records", section 2, from `make records` at commit 533e3da, with the circuits of section 4. In the plot below its lines are those records, and the dots are the chain's search runs of section 4.

![LO amplitude against trim code](amplitude_codes.png)

The shaded band is the specification's 250 to 350 mV. The trim range of about 7.4 dB covers typ, fast and cold. The spread between slow and fast is 12.9 dB at code 4 in the chain's search runs, and slow stays about 5.7 dB under 250 mV at code 7 (section 10). A second buffer26 stage that would take the trim on its output current was studied and built, and it read 83 mV at slow ("buffer26 output stage study").

## 6 Wake-up

EN drives the bias switches of buffer13 and the core directly. buffer26 is enabled from EN through an RC filter of 6.2 kohm and 400 fF and an AND gate, about 3 ns later at typ, so that the core is running before buffer26 amplifies it. With EN low every bias node is clamped to VSS and every branch of the IP is cut. The wake-up is the time from EN crossing half the supply to the last 13 GHz-period window in which an output amplitude is more than 1 dB, or the I/Q phase more than 1 deg, from its final value.

The wake-up of the transistor chain and of the model, from the run of section 4, is listed with the model's fitted delays in the following table.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| chain wake-up (ns) | 6.62 | 8.58 | 5.23 | 9.65 | at most 10 |
| model wake-up (ns) | 6.85 | 8.85 | 5.38 | 9.88 | at most 10 |
| front path delay t_front (ns) | 3.43 | 4.29 | 2.76 | 4.87 | |
| buffer26 delay t_late (ns) | 5.67 | 7.39 | 4.47 | 8.20 | |

The plot below shows the 26 GHz envelope of LO_IP over one 13 GHz period at typ, from the chain bench's final run and the model bench's model run of the same sign-off run (`doc/plots.py`).

![wake-up at typ](wake.png)

The LO stays near zero for about 5.3 ns at typ, until buffer26's current rises, and then settles within 1 dB in about 1.3 ns. The chain overshoots by 2.1 % at typ, and the model's first-order lags show no overshoot. The model's trace comes from its wake-up run in the model bench, at a 2 ps step and a reltol of 1e-3, which reads its level about 2 % low, and it shows a spike of about 45 mV at the edge of EN whose cause was not looked into. The wake-up figures take neither from this run's level. The cold wake-up of 9.65 ns leaves 0.35 ns to the limit.

A shorter gap between bursts gives a shorter wake-up, in the model and in the transistors. The check train of `make records` at commit 533e3da ran three bursts of 12 ns with gaps of 3 and 10 ns on both the model and the transistor chain ("Model records", section 4). The wake-up times are listed in ns in the following table.

| burst | typ model | typ chain | slow model | slow chain | fast model | fast chain | cold model | cold chain |
|---|---|---|---|---|---|---|---|---|
| first | 6.85 | 6.62 | 8.81 | 8.62 | 5.42 | 5.23 | 9.69 | 9.58 |
| after 3 ns off | 5.12 | 4.50 | 5.73 | 4.73 | 4.58 | 4.23 | 6.62 | 5.69 |
| after 10 ns off | 6.81 | 6.54 | 8.50 | 8.23 | 5.42 | 5.23 | 9.42 | 9.12 |

The model is 0.11 to 1.00 ns longer than the chain in every case, so a system simulation with the model does not promise a wake-up that the transistors miss.

## 7 Behavioural model

The Verilog-A model stands in for the transistors in system simulations. Its parameters come from short block runs of the transistors at each corner, and at every corner it agrees with the transistor chain on the LO amplitude within 0.48 dB.

### 7.1 Use

The model is `model/lo_doubler.va`. `make model` compiles it with OpenVAF into `build/model/lo_doubler.osdi`, which ngspice loads with `osdi` in its `.spiceinit` (or `pre_osdi` in a control block). It has the ports of section 2 in the same order and is placed as an N device on a model card:

```
.model lo_doubler_typ lo_doubler gain13=1.107 conversion=0.543 ...
Ndut VDD 0 IN_IP IN_IN IN_QP IN_QN LO_IP LO_IN LO_QP LO_QN EN TRIM2 TRIM1 TRIM0 IREF lo_doubler_typ
```

The model is continuous in time. It uses only `ddt` and smooth functions, because OpenVAF's event functions compile and are wrong. It has been run in ngspice's transient analysis only. In the run of section 4 the whole model bench, its block runs included, took 251 to 279 s of CPU time a corner, and the chain bench 625 to 693 s.

### 7.2 Equations

Each input side is a resistor r_in in parallel with c_in to VSS, fitted to the chain's input at 13 GHz, so the bondwire and pad see the input of the IP. The model then works on the single-ended swing that buffer13 delivers to the core, c_I = gain13 · (V(IN_IP) - V(IN_IN))/2 and c_Q likewise. The core's quads form c_I² - c_Q² (cos 2wt) and 2 c_I c_Q (sin 2wt), each times conversion, the open-circuit level at the core tank per volt squared.

The core and tank have a source impedance r_core + j x_core per side at 26 GHz, which buffer26's input admittance g26 + j w c26 of the selected code loads. The tank level is the open-circuit level divided by |1 + (r_core + j x_core)(g26 + j w c26)|. buffer26 multiplies it by gain26 of the code, scaled by 1 + supply_gain · (V(VDD) - v_fit) for the supply that reaches the pin. The output amplitude A is then compressed by 1/sqrt(1 + (A/a_sat)²). Because the I and Q tank levels are in quadrature, the root sum of their squares is the amplitude itself and needs no filter.

The Q output carries the error budget: its amplitude is scaled by 1 + gain_error and its phase is moved by phase_error, positive for a Q that lags by more than 90 deg. Each LO pin sits at VDD - lo_drop, and carries feedthrough times its path's c_I or c_Q at 13 GHz on both sides.

The trim pins and EN are compared with v_logic through a tanh of width v_edge. The code's parameters are weighted by the products of the smooth bit values, so a code change is continuous as well.

Two paths settle after EN. The front path (buffer13 and the core) and buffer26 each have an RC timer that charges while EN is high and crosses half way after t_front or t_late, and a first-order lag of tau_front or tau_late behind the crossing. The lag's input is gated by EN, so the LO falls within one lag of EN falling, and each timer discharges with reset_front or reset_late while EN is low, so a short gap between bursts gives a shorter wake-up. The LO level is the product of the two lags. The supply current is i_off + i_bias · EN + i_front · front + i_late · late. buffer26's lag is fitted to its output envelope, which settles ahead of its supply current, so the model's buffer26 current rises slightly early.

### 7.3 Parameters

The model bench (`model` in `signoff/lo_doubler.toml`) fits every parameter at the corner in hand from short block runs of the transistors, through the same header and cell netlists as the chain bench. It shares no result with the other benches and writes no cache. The block runs are listed in the following table.

| run | circuit | gives |
|---|---|---|
| buffer26, AC at each code | bias and both buffer26 cells with l26 and the upconverter's gates, driven behind 30 ohm on the real tanks | gain26, g26 and c26 of each code, lo_drop, the 13 GHz gain, and the gain at code 7 with the supply 50 mV lower (supply_gain) |
| core impedance, AC | bias, buffer13 with l13, the extracted core and the tanks, inputs quiet | r_core and x_core |
| front end, 3 ns transient | the same with the inputs driven at -5 dBm and buffer26's input admittance at code 4 as load | r_in, c_in, gain13, conversion, gain_error, phase_error and the 13 GHz left at the tank (feedthrough) |
| buffer26, 2 ns transient at code 7 | the buffer26 run driven at the tank level that the chain will reach | a_sat |
| wake-up, 30 ns transient at a 50 ps step | every block with the inputs quiet, EN high at 1 ns, low at 17 ns and high again at 20 ns | t_front, tau_front and reset_front, reset_late from buffer26's supply current, and the supply currents |
| buffer26 wake-up at code 7, 2 ps step and reltol 1e-3 | the buffer26 run driven as for a_sat, EN rising once, from 1.5 ns before buffer26's supply current reaches 10 % in the wake-up run to 5 ns after it reaches 90 % | t_late and tau_late, from the 26 GHz envelope of the LO pins |

The bench then runs the chain's trim search on the model, runs the model with EN rising at 2 ns and falling at 20 ns for its wake-up, and runs the transistor chain with the extracted core for 2 ns at the same code. The agreement compares the model's own 2 ns search run at that code with the transistor run, both read over their last 1 ns. The fitted values of the run of section 4 are listed in the following table. The per-code values of gain26, g26 and c26 are printed by the bench, and the gains of codes 0, 4 and 7 are shown here.

| parameter | unit | typ | slow | fast | cold |
|---|---|---|---|---|---|
| r_in | ohm | 94.0 | 99.3 | 89.5 | 99.8 |
| c_in | fF | 77.0 | 75.2 | 80.7 | 74.2 |
| gain13 | V/V | 1.108 | 0.982 | 1.186 | 0.930 |
| conversion | 1/V | 0.543 | 0.463 | 0.594 | 0.660 |
| r_core, x_core | ohm | 37.7, -36.5 | 33.3, -44.0 | 38.4, -26.5 | 34.4, -30.8 |
| gain26 at codes 0, 4, 7 | V/V | 15.5, 27.0, 36.4 | 10.2, 17.8, 24.0 | 23.2, 39.9, 52.7 | 15.6, 27.6, 37.7 |
| g26, c26 at code 4 | mS, fF | 8.99, 123.9 | 10.73, 127.1 | 8.23, 125.3 | 10.02, 132.5 |
| supply_gain | 1/V | 0.50 | 0.99 | 0.31 | 1.57 |
| a_sat | V | 2.02 | 100 | 1.68 | 1.95 |
| gain_error | | 0.0090 | -0.0010 | 0.0109 | 0.0267 |
| phase_error | deg | 0.20 | 0.17 | 0.11 | -0.06 |
| feedthrough | V/V | 0.0031 | 0.0022 | 0.0045 | 0.0031 |
| lo_drop | mV | 16.6 | 14.7 | 18.8 | 15.0 |
| t_front, tau_front, reset_front | ns | 3.43, 0.41, 2.67 | 4.29, 0.53, 3.24 | 2.76, 0.30, 1.95 | 4.87, 0.61, 3.61 |
| t_late, tau_late, reset_late | ns | 5.63, 0.52, 2.16 | 7.37, 0.61, 3.04 | 4.44, 0.41, 1.56 | 8.18, 0.71, 3.07 |
| i_off | uA | 253 | 234 | 282 | 250 |
| i_bias, i_front, i_late | mA | 2.29, 13.17, 17.11 | 2.07, 11.01, 15.05 | 2.55, 15.44, 19.32 | 2.03, 11.34, 15.28 |

v_logic is half the corner's supply, v_fit the corner's supply, v_edge 20 mV and r_iref 20.5 kohm. At slow the buffer26 run at code 7 showed no compression (a ratio of 1.0005 against the linear gain), so the bench sets a_sat to its ceiling of 100 V, which leaves the output uncompressed. The EN-low current i_off is taken with the reference on, as in the chain before EN rises, and not under the power-down row's conditions. The model's supply current at typ, 32.8 mA, gives 39.4 mW at 1.2 V against 39.67 mW from the chain.

### 7.4 Agreement with the transistors

The model and the transistor chain with the extracted core are compared at the code that the model's own trim search picks, which is the chain's code at every corner. The amplitudes of the four LO pins are listed in the following table, from the run of section 4. The transistor figures come from the model bench's own 2 ns run and lie within 0.7 mV of the chain bench's 23 ns run at typ, slow and fast and 2.5 to 2.8 mV above it at cold.

| corner | code | model LO_IP, LO_QP, LO_IN, LO_QN (mV) | transistors (mV) | largest error (dB) |
|---|---|---|---|---|
| typ | 7 | 298.4, 301.1, 298.4, 301.1 | 297.6, 300.8, 296.8, 299.4 | 0.05 |
| slow | 7 | 130.2, 130.1, 130.2, 130.1 | 130.2, 130.5, 130.0, 129.7 | 0.03 |
| fast | 1 | 307.1, 310.4, 307.1, 310.4 | 310.2, 314.1, 309.1, 312.8 | 0.10 |
| cold | 7 | 280.7, 288.1, 280.7, 288.1 | 270.0, 277.1, 269.8, 276.0 | 0.37 |

At cold the model gives more than the transistors by 0.37 dB, against 0.48 dB with the former 4 ns runs. The model's image ratio is -46.4, -56.1, -45.2 and -37.6 dB at typ, slow, fast and cold, against -46.4, -55.8, -44.2 and -38.5 dB from the chain. Its wake-up is 0.15 to 0.27 ns longer than the chain's at every corner (section 6).

### 7.5 Gain and phase error budget

The model's gain_error and phase_error are the systematic I/Q errors of the core at its tank, from the front-end run. buffer26 adds none of its own by design, and the chain's errors at the LO pins agree with them within 0.10 deg and 0.24 %. Device mismatch adds a random phase error with the sigma of section 8. The budget at typ is listed in the following table, and the image ratio follows from g = 1.009 and the phase error of each line.

| term | phase error (deg) | image ratio (dB) |
|---|---|---|
| systematic, chain at the LO pins | 0.18 | -46.4 |
| systematic and 1 sigma of mismatch | 0.79 | -41.7 |
| systematic and 2 sigma of mismatch | 1.40 | -37.7 |
| systematic and 3 sigma of mismatch | 2.01 | -34.8 |

A system simulation can set phase_error and gain_error to a line of this table to see the image ratio that a part at that point of the spread will give. At cold the gain error of 2.4 % alone sets the chain's image ratio of -38.5 dB.

### 7.6 Records

Records too long for CI are run on the model by `make records`, which runs the `records` bench at the four corners. It fits the model as the model bench does, and then sweeps the trim code (section 5), the input level, and trains of EN bursts (section 6). At the ends of the input range and for one burst train it runs the transistor chain as well. The latest records were taken at commit 533e3da with the circuits of section 4, and every corner ran to its end. The results, failures included, are kept in "Model records", and the input-level record is summarised in the following table (model, mV, at the corner's code).

| input per port | typ | slow | fast | cold |
|---|---|---|---|---|
| -8 dBm | 151.5 (chain 149.8) | 65.2 (chain 66.1) | 156.7 (chain 155.9) | 143.7 (chain 141.6) |
| -5 dBm | 299.7 | 130.2 | 308.7 | 284.4 |
| -2 dBm | 579.3 (chain 544.8) | 259.7 (chain 243.1) | 587.3 (chain 558.9) | 550.6 (chain 488.7) |

The model follows the square law of the core, 2 dB of output per dB of input, with the compression of buffer26 only. At -8 dBm it lies within 0.12 dB of the transistors. At -2 dBm the transistors compress more than the model, by 0.43 to 0.57 dB at typ, slow and fast and by 1.04 dB at cold, which are misses of the model at the top of the input range. Which block compresses was not isolated.

### 7.7 Planted fault

`tests/faults/bias_delay_capacitor.patch` enters CDLY, the capacitor of buffer26's delayed enable in the bias cell, with m=2, a slip that doubles the filter's 400 fF. The trim search cannot hide it, because it moves no steady-state figure. The `[[fault]]` entry rebuilds the netlists and the model and reruns the project's model_wake row, whose bench refits the model on the faulty transistors. In the run of section 4 the faults stage stopped at fast on a figure that an ngspice note had split (failure note "model: an echoed figure split by an ngspice note"). After the fix, `signoff run signoff/lo_doubler.toml --only faults` at commit 613a2e0 caught the fault at slow and cold, where the model's wake-up passes 10 ns. The fitted delay and the model's wake-up are listed in the following table, without the fault from the run of section 4 and with it from that faults run.

| corner | t_late, without and with the fault (ns) | model wake-up, without and with the fault (ns) |
|---|---|---|
| typ | 5.63, 7.51 | 6.85, 8.88 |
| slow | 7.37, 9.74 | 8.85, 11.38 |
| fast | 4.44, 5.93 | 5.42, 7.04 |
| cold | 8.18, 10.68 | 9.88, 12.50 |

The model's agreement with the transistors stayed within 0.37 dB with the fault. The transistor chain itself, run once at cold on a patched copy of the sources of commit a4bf660 (`signoff sim signoff/lo_doubler.toml chain --corner cold`), woke in 11.9 ns against 9.1 ns, so the specification's wake row fails with the fault too. That check was not repeated on the present design. The two earlier faults were caught as well: a buffer26 trim segment drained to VDD by the trim_step row (3.92 to 4.36 dB against 1.5 dB) in the same faults run, and floating dummy gates in the drawn core by LVS in the doubler_core run of section 4.

## 8 Mismatch

The I/Q phase error under device mismatch comes from the mismatch bench of the run in section 4: 30 samples at typ with fixed seeds, each a 2 ns transistor run at code 4 with EN high, read over its last 13 periods of 13 GHz. This short deck agreed with the former 6 ns deck within 0.012 deg on four samples ("Design-review runs at typical", section 11). Every device with a mismatch model in the kit takes its own draw, the upconverter's LO gates included, and every npn13G2 instance a 10 % area factor. The histogram below is drawn by `doc/plots.py` from the samples' figures.

![phase error under mismatch](mismatch_phase.png)

The sample sigma is 0.611 deg against the specification's 0.5 deg, with a mean of 0.38 deg and a range of -1.10 to 1.43 deg. Every sample meets the image ratio, the worst at -36.9 dB and the best at -53.2 dB, and LO_IP at code 4 spans 191.3 to 260.8 mV. The systematic part and the mismatch together make the gain and phase error budget of section 7.5.

The same line-up with l26 = 0.42 nH, on the cells of commit d668cb5, gave 0.641 deg over 30 samples and 0.586 deg over 200 samples (`make mismatch200`, "Design-review runs at typical", section 12). The 200-sample figure is the better estimate of the sigma, and it misses the limit as well. Neither run was repeated at 0.41 nH.

Most of the sigma comes from the upconverter's gates on the LO node. With the gates' draws off, every other instance together gave 0.02 deg over four seeds with the present core tank, on an earlier chain with the former gate load ("Design-review runs at typical", section 7.5). That split was not repeated with the per-finger gates. The gates' capacitance mismatch turns into I/Q phase at the rate listed in the following table, the change for 1 fF added on one LO pin (LO_QP) at code 4, from point 12 of "LO node and upconverter load", section 2 (schematic).

| corner | l26 (nH) | I/Q phase per fF on LO_QP (deg) |
|---|---|---|
| typ | 0.42 | -2.30 |
| slow | 0.42 | -2.29 |
| fast | 0.42 | -2.20 |
| cold | 0.42 | -2.46 |

These figures are for 0.42 nH. The built node has 0.41 nH and was not run on that bench.

## 9 Layout

The doubler core is drawn by the Magic script `layout/doubler_core.tcl` and is 248.0 x 198.7 um. Its sixteen three-finger switches sit in one row in the order II, QQ, IQ, QI, QI, IQ, QQ, II, twice over, with four dummies at each end, so every quad shares every linear gradient. The output, gate and signal tracks are drawn as mirror images between VSS shields, and the four 7 x 7 um output caps are placed in mirrored pairs. The block note on the layout gives the floorplan and the sizes. The picture below is drawn from the GDS by `make layout-plot`.

![doubler_core layout](doubler_core_layout.png)

The doubler_core run of section 4 found no DRC violation in the cell (antenna rules are not run), an LVS match with the schematic (44 devices and 10 ports), and the capacitance balance of its nets given there. Magic extracts no inductance, so the extracted netlist holds the devices and their wiring capacitance only. The other leaves are not drawn.

## 10 Unmet and unrun checks

The checks that are unmet, and those that were not run, are listed in the following table. CI prints the unmet rows from `signoff/pending`.

| check | status | reason |
|---|---|---|
| LO amplitude, 250 to 350 mV | unmet at slow, 129.4 to 130.2 mV at code 7, and at the 85 C crossings of section 4 | slow is 5.7 dB short, and against cold, which shares its process, passives and supply, it loses 6.4 dB, mostly to temperature (VT in buffer13, twice through the core's product, and in buffer26, and rail and replica currents 7 to 12 % lower at 85 C and 1.08 V); the 85 C crossings miss for the same cause, the temperature, with the trim already at code 7; a bias that holds its current at slow was not built; seven attempts with one buffer26 stage and three forms of a second stage are recorded in the failure note "chain: LO amplitude under 250 mV at slow", and "Gain line-up study", section 5, gives the cause |
| I/Q phase sigma, 0.5 deg | unmet, 0.611 deg over 30 samples | the upconverter's gates on the LO node near resonance turn their mismatch into about 2.3 deg per fF (section 8); a node detuned to the line-up rule would meet the budget but costs 2.4 dB at typ and 3.3 dB at cold, which the amplitude cannot spare |
| 200-sample mismatch run | run at l26 = 0.42 nH only | 0.586 deg at commit d668cb5 ("Design-review runs at typical", section 12), not run at 0.41 nH; the one-block split was not repeated with the per-finger gates |
| model records | run to the end at every corner, with misses at -2 dBm | `make records` at commit 533e3da ("Model records"); at -2 dBm the model is 0.43 to 1.04 dB above the transistors |
| corner crossings (fast and hot at 1.08 V, fast transistors with wcs passives, slow transistors with bcs ones) | block benches met, and the whole chain misses the amplitude at the 85 C crossings of section 4 | `make crossings` at commit d668cb5 with l26 = 0.42 nH, and buffer26_trim again at the three crossings with 0.41 nH, where the trim range at ff_wcs keeps 0.58 dB of margin ("Design-review runs at typical", section 13) |
| lowest VCE inside the npn13G2 card's fitted range | 0.38, 0.28 and 0.23 V at typ, slow and cold | below the 0.4 V at which the card's fit begins, so those figures lie outside its fitted range; no limit is set on this row |
| other line-ups of the gain line-up study | not run as chains | their amplitudes are scaled small-signal figures; the driver's interstage share of the phase sigma and its wake-up were not measured, and a second stage with its own trim or a bias loop with its stability and start-up runs was not studied ("Gain line-up study", section 6) |
| second buffer26 stage | studied and built, not kept | a driver into an interstage at the angle rule and a small cascoded output stage, with its base held at a voltage, its mean current held by an emitter resistor or an emitter sink, or its base fed a fixed current; the built emitter-sink form read 83 to 84 mV at slow and 191 to 195 mV at cold in the chain ("buffer26 output stage study", sections 3 and 4) |
| LO phase noise | not estimated | ngspice has no periodic noise analysis, and no `.noise` estimate was made |
| antenna rules on the drawn core | not run | signoff runs no antenna deck on analog cells |
| drawn buffer26, and its locked row on the image at the extracted buffer26's outputs (at most -32 dB at code 4) | not drawn, not run | buffer26 is drawn after the rebalanced line-up of the sixth stage, which is not built; its locked limits are kept in `signoff/` and no configuration runs them yet |
| other leaves drawn | not drawn | only the doubler core is drawn; the other leaves carry estimated wire loads |
| CPU time of CI | 22 min of wall time on 8 cores in the run of section 4 | made while other work loaded the machine: the chain bench used 625 to 693 s of CPU time per corner, the model bench 251 to 279 s, and each of the 30 mismatch samples about 45 s |
