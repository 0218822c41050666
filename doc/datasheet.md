# furrow-octave: quadrature 13 to 26 GHz LO doubler on IHP SG13G2

## 1 Description

furrow-octave turns differential I and Q at 13 GHz, from an off-chip synthesizer and hybrid, into a four-phase 26 GHz LO for the switch gates of a Gilbert upconverter in a 5G transmitter. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C and is duty-cycled between transmit bursts from an enable pin.

The core is a symmetric, double-balanced, voltage-mode passive-mixer doubler of four sg13_lv switch quads. The quads take I·I, Q·Q, I·Q and Q·I on their gate and signal ports, so I and Q drive equal loads. The I·I and Q·Q outputs are joined with crossed polarity, which cancels DC and gives cos 2wt, and the I·Q and Q·I outputs are joined in phase, which gives sin 2wt at the same amplitude. The core's switches stay in triode over the whole cycle and carry no DC current.

Each input pair is matched and buffered by a pseudo-differential npn13G2 stage (buffer13) whose load is tuned at 13 GHz and which drives both the gate and the signal ports of the core. The core's outputs sit on centre-tapped tanks that are detuned below 26 GHz. Two 26 GHz stages (buffer26) restore the level for the upconverter. Each is an npn13G2 transconductor under an sg13_lv cascode whose segments steer its current between the LO load and the supply, which sets the 3-bit amplitude trim. A bias cell turns the 20 uA reference into every bias, wakes buffer26 about 3 ns after the rest, and cuts every branch with EN low.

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

The top level takes three inductor values as subcircuit parameters, l13 = 0.52 nH (Q 12 at 13 GHz), ltank = 1.5 nH (centre-tapped, Q 15 at 26 GHz) and l26 = 0.45 nH (Q 15 at 26 GHz). The LO outputs rotate in the sense of the inputs: LO_IP, LO_QP, LO_IN and LO_QN follow one another by 90 deg each.

## 3 Operating conditions

The conditions of every figure in this datasheet are listed in the following table.

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V through two bondwires in parallel (0.25 nH, Q 20) |
| temperature | -40 to 85 C |
| input | -5 dBm per differential port from 50 ohm per side through a 0.5 nH bondwire (Q 20) and a 60 fF pad |
| reference | 20 uA from the bench's own rail, 1 Mohm to VSS |
| EN and TRIM drive | kit buffers (sg13g2_buf_1) on the bench's own rail |
| load | per LO pin, two sg13_lv nMOS of 10 x 1 um by 0.13 um, the upconverter's LO gates |

The four sign-off corners are listed in the following table.

| corner | MOS | passives and HBT | VDD | temperature |
|---|---|---|---|---|
| typ | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.08 V | 85 C |
| fast | ff | bcs | 1.32 V | -40 C |
| cold | ss | wcs | 1.08 V | -40 C |

## 4 Electrical characteristics

The figures in the following table come from `signoff run signoff/lo_doubler.toml` at commit e72f7dd. The chain bench and the other benches simulate the doubler core from its extracted layout and the other leaves from their schematic netlists, with estimated wire loads and the lumped inductors, at the trim code that the chain bench's search picks at each corner. The model rows compare the Verilog-A model with the same transistor chain. The limits are the specification's, and the last two rows are the project's own.

| figure | typ | slow | fast | cold | limit | bench |
|---|---|---|---|---|---|---|
| trim code chosen | 7 | 7 | 4 | 7 | | chain |
| LO amplitude, single-ended peak (mV) | 215.4 to 218.7 | 101.6 to 103.6 | 293.9 to 298.6 | 203.9 to 204.6 | 250 to 350 | chain |
| image ratio (dB) | -44.3 | -41.9 | -43.3 | -62.6 | at most -32 | chain |
| I/Q phase error (deg) | 0.20 | 0.20 | 0.20 | 0.08 | | chain |
| I/Q gain error (%) | -1.16 | -1.55 | -1.30 | 0.01 | | chain |
| sequence error (deg) | 0.39 | 0.40 | 0.35 | 0.22 | at most 10 | chain |
| highest VCE, whole run with both EN edges (V) | 1.21 | 1.09 | 1.33 | 1.09 | at most 1.5 | chain |
| lowest VCE, settled (V) | 0.39 | 0.28 | 0.50 | 0.24 | | chain |
| S11 at 13 GHz (dB) | -24.4 | -21.9 | -25.4 | -21.8 | at most -10 | chain |
| wake-up (ns) | 6.1 | 8.0 | 4.8 | 9.1 | at most 10 | chain |
| wake overshoot (%) | 3.5 | 3.0 | 2.2 | 0.2 | | chain |
| active power (mW) | 39.7 | 30.8 | 49.8 | 30.2 | at most 40 at typ | chain |
| LO pin DC level (V) | 1.143 | 1.031 | 1.262 | 1.032 | | chain |
| 13 GHz feedthrough (dBc) | -48.4 | -45.3 | -51.5 | -49.6 | at most -25 (stretch) | chain |
| power-down current at 85 C, reference off (uA) | 0.388 | 0.096 | 1.536 | 0.096 | at most 2 | powerdown |
| I/Q phase sigma, 30 mismatch samples (deg) | 1.38 | | | | at most 0.5 | mismatch |
| model against transistors, largest amplitude error (dB) | 0.06 | 0.07 | 0.12 | 0.16 | at most 1 | model |
| wake-up of the model (ns) | 6.5 | 8.4 | 5.2 | 9.6 | at most 10 | model |

The power-down row is taken at 85 C with each corner's models and supply, so slow and cold give the same figure. The amplitude misses 250 mV at typ, slow and cold, and the phase sigma misses its limit (section 10). Every other row is met.

The drawn core alone is signed off by `signoff run signoff/doubler_core.toml` (the same commit), which ends SIGNOFF PASS. It simulates the extracted core between buffer13 and the real buffer26 with its load at code 4. Its figures are listed in the following table.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| image ratio at the core outputs (dB) | -43.8 | -41.7 | -42.7 | -72.2 | at most -32 |
| largest difference of the output nets' capacitance (fF) | 0.028 | 0.028 | 0.028 | 0.028 | at most 0.2 |
| largest difference of the gate and signal nets' capacitance (fF) | 0.165 | 0.165 | 0.165 | 0.165 | at most 0.2 |

## 5 Amplitude trim

buffer26 sets the LO level. Its cascode is split into a fixed signal segment of 6 units and signal and dump segments of 0.93, 2 and 4 units on TRIM0 to TRIM2, so 12.93 units carry the HBT current at every code and the share (6 + w)/12.93 reaches the LO load, w being the width of the set bits. The HBT current therefore stays the same at every code, while buffer26's input conductance, which loads the core tank, rises from 7.5 to 11.5 mS at typ from code 0 to code 7. There is no phase trim.

The small-signal gain of buffer26 from the core tank to the LO pin, from the model bench's AC run of section 4 (schematic), is listed in dB in the following table.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 24.8 | 21.2 | 28.3 | 24.8 |
| 1 | 26.1 | 22.5 | 29.5 | 26.2 |
| 2 | 27.4 | 23.8 | 30.8 | 27.6 |
| 3 | 28.4 | 24.9 | 31.8 | 28.6 |
| 4 | 29.5 | 25.9 | 32.8 | 29.7 |
| 5 | 30.4 | 26.8 | 33.6 | 30.6 |
| 6 | 31.3 | 27.7 | 34.4 | 31.6 |
| 7 | 31.9 | 28.5 | 35.0 | 32.4 |

The project's rows on the buffer26_trim bench of the same run hold at every corner. They are listed in the following table.

| row | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| trim range, code 7 less code 0 (dB) | 7.17 | 7.29 | 6.71 | 7.52 | at least 6 |
| largest step (dB) | 1.33 | 1.34 | 1.29 | 1.38 | at most 1.5 |
| smallest step (dB) | 0.69 | 0.73 | 0.59 | 0.76 | at least 0 |
| buffer26 input conductance, lower of codes 0 and 7 (mS) | 7.53 | 9.49 | 6.58 | 8.75 | at least 0 |

The LO amplitude at each code, from the model's code sweep in `make records` at commit e72f7dd, is listed in mV in the following table. The chain's own search runs of section 4 gave 168, 201 and 216 mV at codes 4, 6 and 7 at typ, 78, 94 and 102 mV at slow, 294, 317 and 341 mV at codes 4, 5 and 6 at fast, and 155, 188 and 204 mV at cold. Those are the dots of the plot below.

| code | typ | slow | fast | cold |
|---|---|---|---|---|
| 0 | 101 | 46 | 183 | 93 |
| 1 | 116 | 53 | 209 | 107 |
| 2 | 134 | 61 | 239 | 125 |
| 3 | 150 | 68 | 263 | 140 |
| 4 | 167 | 77 | 291 | 157 |
| 5 | 182 | 85 | 313 | 173 |
| 6 | 200 | 94 | 338 | 191 |
| 7 | 215 | 101 | 357 | 207 |

![LO amplitude against trim code](amplitude_codes.png)

The shaded band is the specification's 250 to 350 mV. The trim range of about 7 dB cannot cover the spread of about 11 dB between slow and fast at code 7, and the core's output is too low for typ, slow and cold (section 10).

## 6 Wake-up

EN drives the bias switches of buffer13 and the core directly. buffer26 is enabled from EN through an RC filter of 6.2 kohm and 400 fF and an AND gate, about 3 ns later at typ, so that the core is running before buffer26 amplifies it. With EN low every bias node is clamped to VSS and every branch of the IP is cut. The wake-up is the time from EN crossing half the supply to the last 13 GHz-period window in which an output amplitude is more than 1 dB, or the I/Q phase more than 1 deg, from its final value.

The wake-up of the transistor chain and of the model, from the run of section 4, is listed with the model's fitted delays in the following table.

| figure | typ | slow | fast | cold | limit |
|---|---|---|---|---|---|
| chain wake-up (ns) | 6.1 | 8.0 | 4.8 | 9.1 | at most 10 |
| model wake-up (ns) | 6.5 | 8.4 | 5.2 | 9.6 | at most 10 |
| front path delay t_front (ns) | 3.46 | 4.37 | 2.75 | 4.93 | |
| buffer26 delay t_late (ns) | 5.34 | 7.03 | 4.24 | 7.83 | |

The plot below shows the 26 GHz envelope of LO_IP over one 13 GHz period at typ, from the chain bench's final run and the model bench's model run of the same sign-off run (`doc/plots.py`).

![wake-up at typ](wake.png)

The LO stays near zero for about 5 ns at typ, until buffer26's current rises, and then settles within 1 dB in about 1 ns. The chain overshoots by 3.5 % at typ. In the model bench's wake-up run buffer13's supply current overshoots its final value by about 10 %, and the model's first-order lags show no overshoot.

A shorter gap between bursts gives a shorter wake-up, in the model and in the transistors. The burst trains of `make records` (commit e72f7dd) ran three bursts of 12 ns with gaps of 3 and 10 ns on both the model and the transistor chain. Their wake-up times are listed in ns in the following table.

| burst | typ model | typ chain | slow model | slow chain | fast model | fast chain | cold model | cold chain |
|---|---|---|---|---|---|---|---|---|
| first | 6.50 | 6.12 | 8.42 | 8.08 | 5.15 | 4.85 | 9.46 | 9.08 |
| after 3 ns off | 4.92 | 4.27 | 5.62 | 4.62 | 4.42 | 3.96 | 6.65 | 5.58 |
| after 10 ns off | 6.42 | 6.08 | 8.19 | 7.77 | 5.15 | 4.85 | 9.23 | 8.81 |

The model is 0.3 to 1.1 ns longer than the chain in every case, so a system simulation with the model does not promise a wake-up that the transistors miss.

## 7 Behavioural model

The Verilog-A model stands in for the transistors in system simulations. Its parameters come from short block runs of the transistors at each corner, and at every corner it agrees with the transistor chain on the LO amplitude within 0.16 dB.

### 7.1 Use

The model is `model/lo_doubler.va`. `make model` compiles it with OpenVAF into `build/model/lo_doubler.osdi`, which ngspice loads with `osdi` in its `.spiceinit` (or `pre_osdi` in a control block). It has the ports of section 2 in the same order and is placed as an N device on a model card:

```
.model lo_doubler_typ lo_doubler gain13=0.896 conversion=0.553 ...
Ndut VDD 0 IN_IP IN_IN IN_QP IN_QN LO_IP LO_IN LO_QP LO_QN EN TRIM2 TRIM1 TRIM0 IREF lo_doubler_typ
```

The model is continuous in time. It uses only `ddt` and smooth functions, because OpenVAF's event functions compile and are wrong. It has been run in ngspice's transient analysis only. A run of 23 ns with the chain's fixture takes about 55 s on one core, against about 8 min for the transistor chain.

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
| front end, 4 ns transient | the same with the inputs driven at -5 dBm and buffer26's input admittance at code 4 as load | r_in, c_in, gain13, conversion, gain_error, phase_error and the 13 GHz left at the tank (feedthrough) |
| buffer26, 4 ns transient at code 7 | the buffer26 run driven at the tank level that the chain will reach | a_sat |
| wake-up, 36 ns transient | every block with the inputs quiet, EN high at 1 ns, low at 17 ns and high again at 20 ns | t_front, tau_front and reset_front, and the supply currents |
| buffer26 wake-up, 36 ns transient at code 7 | the buffer26 run driven as for a_sat, with the same EN train | t_late, tau_late and reset_late, from the 26 GHz envelope of the LO pins |

The bench then runs the chain's trim search on the model, runs the model with EN rising at 2 ns and falling at 20 ns, and runs the transistor chain with the extracted core for 4 ns at the same code. The fitted values of the run of section 4 are listed in the following table. The per-code values of gain26, g26 and c26 are printed by the bench, and the gains of codes 0, 4 and 7 are shown here.

| parameter | unit | typ | slow | fast | cold |
|---|---|---|---|---|---|
| r_in | ohm | 93.7 | 99.0 | 89.2 | 99.5 |
| c_in | fF | 76.6 | 74.7 | 80.4 | 73.6 |
| gain13 | V/V | 0.896 | 0.825 | 0.919 | 0.752 |
| conversion | 1/V | 0.553 | 0.469 | 0.606 | 0.676 |
| r_core, x_core | ohm | 37.7, -36.5 | 33.3, -44.0 | 38.4, -26.5 | 34.4, -30.8 |
| gain26 at codes 0, 4, 7 | V/V | 17.3, 29.9, 39.6 | 11.4, 19.8, 26.5 | 25.9, 43.8, 56.1 | 17.5, 30.7, 41.5 |
| g26, c26 at code 4 | mS, fF | 9.31, 123.6 | 10.98, 127.0 | 8.63, 124.9 | 10.30, 132.1 |
| supply_gain | 1/V | 0.47 | 1.03 | 0.29 | 1.70 |
| a_sat | V | 1.48 | 2.54 | 1.54 | 2.90 |
| gain_error | | -0.0122 | -0.0159 | -0.0142 | 0.0000 |
| phase_error | deg | 0.22 | 0.20 | 0.19 | 0.03 |
| feedthrough | V/V | 0.0033 | 0.0024 | 0.0046 | 0.0033 |
| lo_drop | mV | 18.0 | 15.9 | 20.2 | 16.1 |
| t_front, tau_front, reset_front | ns | 3.46, 0.36, 2.55 | 4.37, 0.48, 3.15 | 2.75, 0.27, 1.82 | 4.93, 0.53, 3.50 |
| t_late, tau_late, reset_late | ns | 5.34, 0.48, 2.05 | 7.03, 0.58, 2.83 | 4.24, 0.39, 1.48 | 7.83, 0.75, 2.85 |
| i_off | uA | 254 | 234 | 287 | 249 |
| i_bias, i_front, i_late | mA | 2.64, 13.22, 17.11 | 2.39, 11.09, 15.17 | 2.93, 15.47, 19.22 | 2.34, 11.38, 15.14 |

v_logic is half the corner's supply, v_fit the corner's supply, v_edge 20 mV and r_iref 20.5 kohm. The EN-low current i_off is taken with the reference on, as in the chain before EN rises, and not under the power-down row's conditions. The model's supply current at typ, 33.2 mA, gives 39.9 mW at 1.2 V against 39.7 mW from the chain.

### 7.4 Agreement with the transistors

The model and the transistor chain with the extracted core are compared at the code that the model's own trim search picks, which is the chain's code at every corner. The amplitudes of the four LO pins are listed in the following table, from the run of section 4.

| corner | code | model LO_IP, LO_QP, LO_IN, LO_QN (mV) | transistors (mV) | largest error (dB) |
|---|---|---|---|---|
| typ | 7 | 216.0, 213.4, 216.0, 213.4 | 217.3, 214.9, 216.7, 214.0 | 0.06 |
| slow | 7 | 102.2, 100.6, 102.2, 100.6 | 102.8, 101.5, 102.7, 100.9 | 0.07 |
| fast | 4 | 292.9, 288.7, 292.9, 288.7 | 296.5, 292.6, 295.7, 291.8 | 0.12 |
| cold | 7 | 206.9, 206.9, 206.9, 206.9 | 203.7, 204.0, 203.5, 203.2 | 0.16 |

The model's image ratio is -43.8, -41.7, -42.7 and -70.6 dB at typ, slow, fast and cold, against -44.3, -41.9, -43.3 and -62.6 dB from the chain. Its wake-up is 0.3 to 0.5 ns longer than the chain's at every corner (section 6).

### 7.5 Gain and phase error budget

The model's gain_error and phase_error are the systematic I/Q errors of the core at its tank, from the front-end run. buffer26 adds none of its own by design, and the chain's errors at the LO pins agree with them within 0.05 deg and 0.12 %. Device mismatch adds a random phase error with the sigma of section 8. The budget at typ is listed in the following table, and the image ratio follows from g = 0.988 and the phase error of each line.

| term | phase error (deg) | image ratio (dB) |
|---|---|---|
| systematic, chain at the LO pins | 0.20 | -44.3 |
| systematic and 1 sigma of mismatch | 1.59 | -36.5 |
| systematic and 2 sigma of mismatch | 2.97 | -31.5 |
| systematic and 3 sigma of mismatch | 4.35 | -28.3 |

A system simulation can set phase_error and gain_error to a line of this table to see the image ratio that a part at that point of the spread will give.

### 7.6 Records

Records too long for CI are run on the model by `make records`, which runs the `records` bench at the four corners. It fits the model as the model bench does, and then sweeps the trim code (section 5), the input level, and trains of EN bursts (section 6). At the ends of the input range and for one burst train it runs the transistor chain as well. The results of the run at commit e72f7dd, failures included, are kept in the note on the model records, and the input-level record is summarised in the following table (model, mV, at the corner's code).

| input per port | typ | slow | fast | cold |
|---|---|---|---|---|
| -8 dBm | 108 (chain 107) | 51 (chain 51) | 148 (chain 145) | 104 (chain 102) |
| -5 dBm | 215 | 101 | 291 | 207 |
| -2 dBm | 415 (chain 422) | 202 (chain 197) | 551 (chain 557) | 410 (chain 383) |

The model follows the square law of the core, 2 dB of output per dB of input, with the compression of buffer26 only. At cold and -2 dBm the chain gives 383 mV against the model's 410 mV (0.58 dB), so the transistors compress more there than the model's a_sat allows. Which block compresses was not isolated. Every other check lies within 0.19 dB.

### 7.7 Planted fault

`tests/faults/bias_delay_capacitor.patch` enters CDLY, the capacitor of buffer26's delayed enable in the bias cell, with m=2, a slip that doubles the filter's 400 fF. The trim search cannot hide it, because it moves no steady-state figure. The `[[fault]]` entry rebuilds the netlists and the model and reruns the project's model_wake row, whose bench refits the model on the faulty transistors. In the run of section 4 the fault was caught, with the fitted delay and the model's wake-up listed in the following table.

| corner | t_late, without and with the fault (ns) | model wake-up, without and with the fault (ns) |
|---|---|---|
| typ | 5.34, 7.19 | 6.50, 8.54 |
| slow | 7.03, 9.36 | 8.42, 11.00 |
| fast | 4.24, 5.70 | 5.15, 6.81 |
| cold | 7.83, 10.29 | 9.58, 12.19 |

The model's agreement with the transistors stayed within 0.16 dB with the fault. The transistor chain itself, run once at cold on a patched copy of the sources of commit a4bf660 (`signoff sim signoff/lo_doubler.toml chain --corner cold`), woke in 11.9 ns against 9.1 ns, so the specification's wake row fails with the fault too. The two earlier faults, a buffer26 trim segment drained to VDD and floating dummy gates in the drawn core, were caught by the trim_step row and by LVS in the same run.

## 8 Mismatch

The I/Q phase error under device mismatch comes from the mismatch bench of the run in section 4: 30 samples at typ with fixed seeds, each a 6 ns transistor run at code 4 with EN high, read over its last 2 ns. The bench has since been shortened to a 2 ns run read over its last 1 ns, which agreed with the 6 ns run within 0.012 deg on four samples (design-review runs at typical, section 11). Every device with a mismatch model in the kit takes its own draw, the upconverter's LO gates included, and every npn13G2 instance a 10 % area factor. The histogram below is drawn by `doc/plots.py` from the samples' figures.

![phase error under mismatch](mismatch_phase.png)

The sample sigma is 1.38 deg against the specification's 0.5 deg, with a mean of 0.47 deg and a range of -3.31 to 2.77 deg. One sample of 30 has an image ratio above -32 dB (-30.3 dB), and the best is -45.7 dB. Runs with one block's mismatch at a time, recorded in the failure notes on the phase sigma, put most of it on the upconverter's gates that load the LO node (about 1.2 deg over 4 samples). The systematic part and the mismatch together make the gain and phase error budget of section 7.5.

## 9 Layout

The doubler core is drawn by the Magic script `layout/doubler_core.tcl` and is 248.0 x 198.7 um. Its sixteen three-finger switches sit in one row in the order II, QQ, IQ, QI, QI, IQ, QQ, II, twice over, with four dummies at each end, so every quad shares every linear gradient. The output, gate and signal tracks are drawn as mirror images between VSS shields, and the four 7 x 7 um output caps are placed in mirrored pairs. The block note on the layout gives the floorplan and the sizes. The picture below is drawn from the GDS by `make layout-plot`.

![doubler_core layout](doubler_core_layout.png)

The run of section 4 found no DRC violation in the cell (antenna rules are not run), an LVS match with the schematic, and the capacitance balance of its nets given there. Magic extracts no inductance, so the extracted netlist holds the devices and their wiring capacitance only. The other leaves are not drawn.

## 10 Unmet and unrun checks

The checks that are unmet, and those that were not run, are listed in the following table. CI prints the unmet rows from `signoff/pending`.

| check | status | reason |
|---|---|---|
| LO amplitude, 250 to 350 mV | unmet at typ, slow and cold | the core gives only about 3.5 to 5 mV per side at its tank, and buffer26 cannot add the 2 to 8 dB missing within the 40 mW budget; four attempts are recorded in the failure note on the chain amplitude |
| I/Q phase sigma, 0.5 deg | unmet, 1.38 deg | the upconverter's gates on the 500 ohm tuned LO node turn their mismatch into about 2.5 deg per fF (failure notes on the phase sigma) |
| corner crossings (fast and hot at 1.08 V, fast transistors with wcs passives, slow transistors with bcs ones) | run once outside CI at 501e6cb, every row met | `make crossings`; the design has not changed since, and they were not run again |
| model records | outside CI | `make records`, results in the note on the model records |
| model input level at cold and -2 dBm | 0.58 dB from the transistors | recorded as a miss of the model; the model row is taken at -5 dBm |
| LO phase noise | not estimated | ngspice has no periodic noise analysis, and no `.noise` estimate was made |
| antenna rules on the drawn core | not run | signoff runs no antenna deck on analog cells |
| other leaves drawn | not drawn | only the doubler core is drawn; the other leaves carry estimated wire loads |
| CPU time of CI | over the plan's 70 core-minutes | the chain takes about 13 core-minutes a corner, the model bench about 5.5 and the mismatch run about 87 in all |
