# buffer26: 26 GHz LO output buffer

## 1 Design

buffer26 takes one differential 26 GHz output of the doubler core (I or Q) and drives two LO pins of the upconverter. Each side is an npn13G2 common-emitter transconductor of 12 separate Nx=1 instances under an sg13_lv nMOS cascode. The separate instances average out the kit's 10 % per-instance area draw. The cascode gates sit at VDD when on, so the HBT collector stays near VDD less one Vgs and the LO swing never reaches an HBT. The LO node carries only MOS drains, the upconverter gates and wiring.

The cascode is split into segments that carry the 3-bit trim. A fixed signal segment of 6 units and signal segments of 0.93, 2 and 4 units (on TRIM0, TRIM1 and TRIM2) drain to the LO load. Dump segments of 0.93, 2 and 4 units, driven by the complements of the bits, drain to VDD. Exactly 12.93 units are on at every code, so the HBT current and the core tank do not move with the code, and the signal share is (6 + w)/12.93 for a signal width w of the set bits. The TRIM0 segments are 0.93 units wide so that the first two steps are equal (see the failure note "buffer26: the LO node tuning moves with the trim code").

Each input is AC-coupled through a 600 fF cap_cmim and fed from VB26 through a 0.8 kohm rppd. The emitters go straight to VSS, because every Nx=1 instance already holds 28.5 ohm of emitter resistance (see the failure note "buffer26: the first cascode stage gave 23.3 dB at code 4"). Each LO side has a series load: a 1.2 ohm rppd from VDD to LDP (LDN), not bypassed, then the lumped inductor of the top level from LDP (LDN) to OUTP (OUTN), which is also the LO pin.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| INP, INN | input | core tank outputs, DC 0 V, AC-coupled inside the cell |
| OUTP, OUTN | inout | cascode drains and LO pins, to the upconverter and the lower end of the inductors |
| LDP, LDN | inout | load resistor nodes, to the upper end of the inductors |
| VB26 | input | HBT base bias from the bias cell |
| CF | input | gate of the fixed signal segments, VDD when enabled |
| CS2, CS1, CS0 | input | gates of the signal segments, VDD when the TRIM bit is set and the buffer is enabled |
| CD2, CD1, CD0 | input | gates of the dump segments, VDD when the TRIM bit is clear and the buffer is enabled |

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l26 = 0.47 nH, q = 15 and f = 26 GHz.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances. All MOS devices have l = 0.13 um.

| device | type | size | reason |
|---|---|---|---|
| QP1 to QP12 | npn13G2 | Nx=1 each | 0.26 mA each at typical, separate instances for the area draw |
| MFP | sg13_lv_nmos | w 30 um, ng 12 | fixed signal segment, 6 units of 5 um |
| MS0P, MS1P, MS2P | sg13_lv_nmos | w 4.65, 10, 20 um, ng 2, 4, 8 | signal segments on TRIM0 to TRIM2 |
| MD0P, MD1P, MD2P | sg13_lv_nmos | w 4.65, 10, 20 um, ng 2, 4, 8 | dump segments, twins of the signal segments |
| CINP | cap_cmim | 20 x 20 um | 600 fF coupling, 0.5 ns with RBP for wake-up |
| RBP | rppd | w 1 um, l 2.85 um | 0.8 kohm base feed |
| RLP | rppd | w 150 um, l 0.4 um | 1.2 ohm series load |
| CWIP, CWBP, CWCP, CWLP, CWOP | cparasitic | 5, 2, 8, 5, 5 fF | estimated wire loads (input, base, collector bus, load, LO) |

With 65 um of cascode on per side, the HBT keeps 0.30 V of DC VCE at cold and 3 mA (section 5).

## 4 Small-signal results

The figures in the following tables come from the schematic netlists and benches/blocks/buffer26_trim.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER` for CORNER = typ, slow, fast and cold. The bench holds the bias cell and both buffer26 cells with their inductors and the upconverter gates (`lo_load`). Each core output is stood in for by a source behind 30 ohm, the impedance per side that the core and its tank damping are held to at 26 GHz, on the real 0.62 nH tank. The gain is v(LO_IP) over v(COIP) at 26 GHz, the input conductance is the real part of the admittance into INP at 26 GHz, and the loaded Q of the LO node is its centre frequency over its 3 dB bandwidth, from a current probe on LO_QP with the signal off. The bench runs an operating point and two AC analyses per code and takes about 15 s.

The gain per code is listed in the following table.

| code | typ (dB) | slow (dB) | fast (dB) | cold (dB) |
|---|---|---|---|---|
| 0 | 22.64 | 18.76 | 26.42 | 22.51 |
| 1 | 23.93 | 20.06 | 27.69 | 23.84 |
| 2 | 25.26 | 21.40 | 28.99 | 25.20 |
| 3 | 26.27 | 22.42 | 29.96 | 26.25 |
| 4 | 27.34 | 23.49 | 30.98 | 27.36 |
| 5 | 28.17 | 24.34 | 31.75 | 28.23 |
| 6 | 29.05 | 25.25 | 32.55 | 29.17 |
| 7 | 29.74 | 25.96 | 33.15 | 29.91 |

The trim figures and the operating point are listed in the following table. The trim rows of the project (range at least 6 dB, steps at most 1.5 dB, monotonic, input conductance positive) are met at all four corners.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| trim range, code 7 less code 0 (dB) | 7.10 | 7.20 | 6.73 | 7.39 |
| largest step (dB) | 1.33 | 1.33 | 1.29 | 1.36 |
| smallest step (dB) | 0.68 | 0.72 | 0.60 | 0.74 |
| input conductance, lower of codes 0 and 7 (mS) | 7.48 | 8.91 | 6.85 | 8.75 |
| LO node loaded Q, code 0 and 7 | 7.30, 6.44 | 7.48, 6.31 | 7.26, 6.67 | 7.83, 6.92 |
| LO node centre, code 0 and 7 (GHz) | 26.98, 25.92 | 27.27, 26.39 | 26.71, 25.53 | 27.09, 26.24 |
| current per side (mA) | 3.14 | 2.74 | 3.57 | 2.69 |
| HBT VCE, DC (V) | 0.46 | 0.34 | 0.58 | 0.30 |
| VB26 (V) | 0.825 | 0.782 | 0.876 | 0.886 |

The input capacitance is about 95 fF per side. The LO node's loaded Q is 6.3 to 7.8, above the Q of about 5 in the LO doubler architecture (section 3), because that Q would cost about 3 dB of gain that the slow corner cannot spare.

## 5 Large-signal results

The figures in the following table come from benches/blocks/buffer26_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_block --corner CORNER` for typ, fast and cold, on the schematic. The bench matches buffer26_trim, with all four core outputs driven by 26 GHz sources of 19.6 mV EMF behind 30 ohm, which give 15.0 mV at the tank node at typical (14.7 mV at cold, 15.1 to 15.7 mV at fast). Amplitudes are the 26 GHz DFT over the last 1 ns of a 3 ns run at each code, as the mean of the four LO pins, whose spread is under 1 mV. The run takes about 4.5 minutes a corner.

| code | typ (mV) | fast (mV) | cold (mV) |
|---|---|---|---|
| 0 | 210.8 | 328.0 | 199.1 |
| 1 | 242.5 | 374.6 | 228.8 |
| 2 | 279.1 | 426.4 | 263.3 |
| 3 | 309.9 | 467.6 | 293.0 |
| 4 | 345.0 | 511.3 | 328.1 |
| 5 | 374.3 | 543.9 | 359.1 |
| 6 | 407.3 | 576.1 | 396.3 |
| 7 | 434.0 | 598.4 | 428.8 |

Every corner has at least one code inside 250 to 350 mV: codes 3 and 4 at typical, code 0 at fast and codes 2 to 4 at cold. Over the codes the HBT VCE stays between 0.42 and 0.50 V at typical, 0.52 and 0.63 V at fast and 0.26 and 0.34 V at cold, so no HBT comes near 1.5 V. At cold the collector swings by about 35 mV about its 0.30 V DC level. The lowest drain-source voltage of a signal cascode is 0.36 V at cold (code 7), 0.19 V at fast (code 7) and 0.32 V at typical (code 7). The LO pins peak at 1.53 V at typical and code 4, at 1.61 V at typical and code 7, and at 1.64 V at fast and code 0, which the upconverter gates and the off signal segments (gate at VSS) see. The large-signal range is 6.3 dB at typical and 6.7 dB at cold. At fast it shrinks to 5.2 dB, because the upper codes drive the LO node far above 350 mV.

## 6 Not run

The slow corner was run only on the small-signal bench. No mismatch run, no crossing run and no chain run was made with this buffer26, and the sensitivity of the I/Q phase to the LO node and to the HBT area draw has not been measured. The core stand-in is a resistive source and does not carry the core's own output capacitance or its variation over the corners.
