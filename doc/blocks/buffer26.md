# buffer26: 26 GHz LO output buffer

## 1 Design

buffer26 takes one differential 26 GHz output of the doubler core (I or Q) and drives two LO pins of the upconverter. Each side is an npn13G2 common-emitter transconductor of 12 separate Nx=1 instances under an sg13_lv nMOS cascode. The separate instances average out the kit's 10 % per-instance area draw. The cascode gates sit at VDD when on, so the HBT collector stays near VDD less one Vgs and the LO swing never reaches an HBT. The LO node carries only MOS drains, the upconverter gates and wiring.

The cascode is split into segments that carry the 3-bit trim. A fixed signal segment of 6 units and signal segments of 0.93, 2 and 4 units (on TRIM0, TRIM1 and TRIM2) drain to the LO load. Dump segments of 0.93, 2 and 4 units, driven by the complements of the bits, drain to VDD. Exactly 12.93 units are on at every code, so the HBT current and the core tank do not move with the code, and the signal share is (6 + w)/12.93 for a signal width w of the set bits. The TRIM0 segments are 0.93 units wide so that the first two steps are equal (see the failure note "buffer26: the LO node tuning moves with the trim code"). A unit is 5.5 um wide, which keeps the HBT VCE at cold near its value at the former 3.1 mA per side.

Each input is AC-coupled through a 600 fF cap_cmim and fed from VB26 through a 0.8 kohm rppd. A larger coupling gains about 0.5 dB but slows the wake-up (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up"). The emitters go straight to VSS, because every Nx=1 instance already holds 28.5 ohm of emitter resistance (see the failure note "buffer26: the first cascode stage gave 23.3 dB at code 4"). Each LO side has a series load: a 0.58 ohm rppd from VDD to LDP (LDN), not bypassed, then the lumped inductor of the top level from LDP (LDN) to OUTP (OUTN), which is also the LO pin.

The current is 4.2 mA per side at typical, set by the bias cell's VB26 replica. The gain from the core tank to the LO pin is still short of what the core's output level needs at slow. As an estimate from the small-signal gain at code 7 (section 4) and the core's output in the core_block bench, the LO pin would reach about 330 mV at typical and 320 mV at cold but only about 150 mV at slow (see the failure note "buffer26: 32 dB at code 7 is short of the core's tank level").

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

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l26 = 0.42 nH, q = 15 and f = 26 GHz. l26 was 0.45 nH until the upconverter's LO gates were modelled as ten one-finger instances per gate, as extraction gives them, which adds about 7 fF per LO pin ("LO node and upconverter load", section 2). Both buffer26 benches use the same value.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances. All MOS devices have l = 0.13 um.

| device | type | size | reason |
|---|---|---|---|
| QP1 to QP12 | npn13G2 | Nx=1 each | 0.35 mA each at typical, separate instances for the area draw |
| MFP | sg13_lv_nmos | w 33 um, ng 12 | fixed signal segment, 6 units of 5.5 um |
| MS0P, MS1P, MS2P | sg13_lv_nmos | w 5.115, 11, 22 um, ng 2, 4, 8 | signal segments on TRIM0 to TRIM2 |
| MD0P, MD1P, MD2P | sg13_lv_nmos | w 5.115, 11, 22 um, ng 2, 4, 8 | dump segments, twins of the signal segments |
| CINP | cap_cmim | 20 x 20 um | 600 fF coupling, 0.48 ns with RBP for wake-up |
| RBP | rppd | w 1 um, l 2.85 um | 0.8 kohm base feed |
| RLP | rppd | w 300 um, l 0.4 um | 0.58 ohm series load |
| CWIP, CWBP, CWCP, CWLP, CWOP | cparasitic | 5, 2, 8, 5, 5 fF | estimated wire loads (input, base, collector bus, load, LO) |

With 71 um of cascode on per side, the HBT keeps 0.28 V of DC VCE at cold and 3.8 mA (section 4).

## 4 Small-signal results

The figures in the following tables come from benches/blocks/buffer26_trim.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER` at CORNER = typ, slow, fast and cold, one corner per run, after `make netlists layout model`. The bench holds the bias cell with its three-instance VB26 replica and both buffer26 cells from their schematic netlists, with l26 = 0.42 nH and the upconverter gates as ten one-finger instances per gate (`lo_load`). The core is not in this bench. Each core output is stood in for by a source behind 30 ohm, about the impedance per side of the core and its tank at 26 GHz, on the detuned 1.5 nH tank with a 75 fF cap_cmim on each node. The gain is v(LO_IP) over v(COIP) at 26 GHz, the input conductance is the real part of the admittance into INP at 26 GHz, and the loaded Q of the LO node is its centre frequency over its 3 dB bandwidth, from a current probe on LO_QP with the signal off. The bench runs an operating point and two AC analyses per code and takes about 20 s.

The gain per code is listed in the following table.

| code | typ (dB) | slow (dB) | fast (dB) | cold (dB) |
|---|---|---|---|---|
| 0 | 24.52 | 21.04 | 27.88 | 24.71 |
| 1 | 25.74 | 22.28 | 29.07 | 25.97 |
| 2 | 26.99 | 23.55 | 30.27 | 27.27 |
| 3 | 27.94 | 24.52 | 31.16 | 28.26 |
| 4 | 28.93 | 25.53 | 32.09 | 29.30 |
| 5 | 29.70 | 26.32 | 32.80 | 30.11 |
| 6 | 30.51 | 27.16 | 33.53 | 30.99 |
| 7 | 31.12 | 27.82 | 34.07 | 31.67 |

The trim figures and the operating point are listed in the following table. The LO node impedance is the magnitude at 26 GHz from the current probe on LO_QP. The trim rows of the project (range at least 6 dB, steps at most 1.5 dB, monotonic, input conductance positive) are met at all four corners, with 0.19 dB to spare on the range at fast.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| trim range, code 7 less code 0 (dB) | 6.60 | 6.78 | 6.19 | 6.96 |
| largest step (dB) | 1.25 | 1.27 | 1.20 | 1.30 |
| smallest step (dB) | 0.62 | 0.65 | 0.54 | 0.68 |
| input conductance, lower of codes 0 and 7 (mS) | 7.59 | 9.53 | 6.64 | 8.81 |
| input capacitance, code 4 (fF) | 122 | 125 | 123 | 131 |
| LO node loaded Q, code 0 and 7 | 7.38, 6.66 | 7.62, 6.61 | 7.26, 6.77 | 7.94, 7.18 |
| LO node centre, code 0 and 7 (GHz) | 26.65, 25.68 | 26.89, 26.07 | 26.42, 25.34 | 26.73, 25.94 |
| LO node impedance at 26 GHz, code 0 and 7 (ohm) | 428, 389 | 424, 398 | 431, 370 | 445, 422 |
| current per side (mA) | 4.27 | 3.74 | 4.83 | 3.82 |
| HBT VCE, DC (V) | 0.44 | 0.32 | 0.56 | 0.28 |
| VB26 (V) | 0.837 | 0.799 | 0.886 | 0.899 |

Against the former table of this section, taken with l26 = 0.45 nH, the upconverter gates as one ten-finger instance per gate and the four-instance VB26 replica, the gain fell by 0.6 to 0.9 dB at code 7 and by 0.1 to 0.4 dB at code 0, so the trim range shrank from 6.7 to 7.5 dB to 6.2 to 7.0 dB. The gain is taken from the tank node, so the core stand-in does not enter it. The current per side is within 0.05 mA of its former value at every corner, because the three-instance replica keeps the current per instance of buffer26. The LO node now centres at 26.4 to 26.9 GHz at code 0 and 25.3 to 26.1 GHz at code 7.

The gain falls by 6.2 to 6.8 dB from fast to slow at every code. About 1.5 dB of that is VT itself, and a current that rises with temperature could not be built from IREF without a loop (see the failure note "bias: a Widlar current did not rise enough with temperature"). A larger l26 favours slow by only 0.1 dB and costs the trim range at fast (see the failure note "buffer26: a larger l26 cost the trim range at fast").

The LO node's loaded Q is above the Q of about 5 in the LO doubler architecture (section 3), because that Q would cost about 3 dB of gain that no corner can spare.

## 5 Large-signal results

The figures in the following tables come from benches/blocks/buffer26_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_block --corner CORNER` at CORNER = typ, slow, fast and cold, one corner per run, after `make netlists layout model`. The bench holds the same cells as buffer26_trim (schematic netlists, l26 = 0.42 nH, the per-finger upconverter gates, the three-instance VB26 replica), and no core. Each core output is a 26 GHz source of 19.6 mV EMF behind 30 ohm on the detuned 1.5 nH tank with its 75 fF, in quadrature between I and Q, which gives 12.6 to 13.5 mV at the tank node. Every code is a 3 ns run, and the amplitudes are taken by a DFT over its last 1 ns (26 periods). The LO amplitude is the mean single-ended peak of the four pins. The emitters sit on VSS, so the HBT VCE is the collector voltage. Each corner takes about 5 minutes of one core.

The LO amplitude per code is listed in the following table.

| code | typ (mV) | slow (mV) | fast (mV) | cold (mV) |
|---|---|---|---|---|
| 0 | 230 | 146 | 345 | 221 |
| 1 | 262 | 168 | 389 | 252 |
| 2 | 298 | 192 | 438 | 289 |
| 3 | 329 | 213 | 475 | 321 |
| 4 | 363 | 237 | 516 | 358 |
| 5 | 392 | 257 | 546 | 391 |
| 6 | 424 | 281 | 576 | 430 |
| 7 | 450 | 301 | 598 | 464 |

The range, the headroom and the operating point are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| tank node at code 4 (mV) | 13.2 | 12.6 | 13.5 | 12.6 |
| range, code 7 less code 0 (dB) | 5.83 | 6.26 | 4.78 | 6.44 |
| largest step (dB) | 1.13 | 1.18 | 1.05 | 1.18 |
| smallest step (dB) | 0.52 | 0.60 | 0.32 | 0.66 |
| spread of the four pins, code 7 (mV) | 0.38 | 0.30 | 0.30 | 0.81 |
| LO pin DC level, code 4 (V) | 1.183 | 1.065 | 1.301 | 1.065 |
| LO pin peak, any code (V) | 1.63 | 1.36 | 1.90 | 1.52 |
| HBT VCE, lowest (V) | 0.40 | 0.28 | 0.50 | 0.23 |
| HBT VCE, highest (V) | 0.48 | 0.34 | 0.61 | 0.31 |
| signal cascode VDS, lowest (V) | 0.33 | 0.47 | 0.21 | 0.35 |
| current per side, code 4 (mA) | 4.31 | 3.76 | 4.91 | 3.86 |

The tank level of this bench is above what the core gives at its own operating point (5.9 to 11.8 mV per side in the core_block bench, section 5 of the doubler core note), so the amplitudes are higher than the chain would see at the same code. The range is 0.5 to 1.4 dB under the small-signal range of section 4, because the LO swing compresses at the high codes, and most of all at fast, where the range is 4.78 dB and the smallest step 0.32 dB. The LO pin reaches 1.90 V peak at fast at code 7, which only MOS drains and the upconverter gates see. At cold the HBT VCE falls to 0.23 V with the collector swing, under the 0.3 V that the headroom plan aims for. The chain's trim search aims at 250 to 350 mV, so at this drive it would not pick the highest codes at typical and fast.

## 6 Chain results

The figures of the whole chain, with this cell in place, are given in the project overview ("furrow-octave: quadrature LO frequency doubler on IHP SG13G2", section 2) and in the datasheet ("furrow-octave: quadrature 13 to 26 GHz LO doubler on IHP SG13G2", sections 4 and 6). They come from `signoff run signoff/lo_doubler.toml` at commit e72f7dd, on the schematic leaves with the extracted core, and were taken on an earlier cell. That run predates the buffer13 emitter bypass, the three-instance VB26 replica, the per-finger upconverter gates and l26 = 0.42 nH. The chain table that this note held before was taken on a still earlier cell (the damped 0.70 nH core tank and the VB26 switch in 16 fingers) and has been removed.

## 7 Not run

The chain bench, the mismatch bench, the powerdown bench and the crossing runs were not run with the cells of this round. The sensitivity of the I/Q phase to the LO node and to the HBT area draw has not been measured. The core stand-in of buffer26_trim is a resistive source and does not carry the core's own output capacitance or its variation over the corners.
