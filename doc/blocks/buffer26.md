# buffer26: 26 GHz LO output buffer

## 1 Design

buffer26 takes one differential 26 GHz output of the doubler core (I or Q) and drives two LO pins of the upconverter. Each side is an npn13G2 common-emitter transconductor of 12 separate Nx=1 instances under an sg13_lv nMOS cascode. The separate instances average out the kit's 10 % per-instance area draw. The cascode gates sit at VDD when on, so the HBT collector stays near VDD less one Vgs and the LO swing never reaches an HBT. The LO node carries only MOS drains, the upconverter gates and wiring.

The cascode is split into segments that carry the 3-bit trim. A fixed signal segment of 6 units and signal segments of 0.93, 2 and 4 units (on TRIM0, TRIM1 and TRIM2) drain to the LO load. Dump segments of 0.93, 2 and 4 units, driven by the complements of the bits, drain to VDD. Exactly 12.93 units are on at every code, so the HBT current and the core tank do not move with the code, and the signal share is (6 + w)/12.93 for a signal width w of the set bits. The TRIM0 segments are 0.93 units wide so that the first two steps are equal (see the failure note "buffer26: the LO node tuning moves with the trim code"). A unit is 5.5 um wide, which keeps the HBT VCE at cold near its value at the former 3.1 mA per side.

Each input is AC-coupled through a 600 fF cap_cmim and fed from VB26 through a 0.8 kohm rppd. A larger coupling gains about 0.5 dB but slows the wake-up (see the failure note "buffer26: the 1.2 pF input coupling slowed the wake-up"). The emitters go straight to VSS, because every Nx=1 instance already holds 28.5 ohm of emitter resistance (see the failure note "buffer26: the first cascode stage gave 23.3 dB at code 4"). Each LO side has a series load: a 0.58 ohm rppd from VDD to LDP (LDN), not bypassed, then the lumped inductor of the top level from LDP (LDN) to OUTP (OUTN), which is also the LO pin.

The current is 4.2 mA per side at typical, set by the bias cell's VB26 replica. The gain from the core tank to the LO pin is still short of what the core's present output level needs (section 5 and the failure note "buffer26: 32 dB at code 7 is short of the core's tank level").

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

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l26 = 0.45 nH, q = 15 and f = 26 GHz.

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

With 71 um of cascode on per side, the HBT keeps 0.28 V of DC VCE at cold and 3.6 mA (section 4).

## 4 Small-signal results

The figures in the following tables come from the schematic netlists and benches/blocks/buffer26_trim.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER` for CORNER = typ, slow, fast and cold. The bench holds the bias cell and both buffer26 cells with their inductors and the upconverter gates (`lo_load`). Each core output is stood in for by a source behind 30 ohm, the impedance per side that the core and its tank damping are held to at 26 GHz, on the real 0.70 nH tank. The gain is v(LO_IP) over v(COIP) at 26 GHz, the input conductance is the real part of the admittance into INP at 26 GHz, and the loaded Q of the LO node is its centre frequency over its 3 dB bandwidth, from a current probe on LO_QP with the signal off. The bench runs an operating point and two AC analyses per code and takes about 30 s.

The gain per code is listed in the following table.

| code | typ (dB) | slow (dB) | fast (dB) | cold (dB) |
|---|---|---|---|---|
| 0 | 24.78 | 21.17 | 28.28 | 24.84 |
| 1 | 26.08 | 22.48 | 29.55 | 26.18 |
| 2 | 27.41 | 23.82 | 30.84 | 27.56 |
| 3 | 28.44 | 24.85 | 31.81 | 28.62 |
| 4 | 29.52 | 25.94 | 32.83 | 29.75 |
| 5 | 30.36 | 26.81 | 33.60 | 30.64 |
| 6 | 31.26 | 27.73 | 34.40 | 31.60 |
| 7 | 31.94 | 28.46 | 34.99 | 32.37 |

The trim figures and the operating point are listed in the following table. The trim rows of the project (range at least 6 dB, steps at most 1.5 dB, monotonic, input conductance positive) are met at all four corners.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| trim range, code 7 less code 0 (dB) | 7.17 | 7.29 | 6.71 | 7.53 |
| largest step (dB) | 1.33 | 1.34 | 1.29 | 1.38 |
| smallest step (dB) | 0.69 | 0.73 | 0.59 | 0.76 |
| input conductance, lower of codes 0 and 7 (mS) | 7.53 | 9.49 | 6.58 | 8.75 |
| input capacitance, code 4 (fF) | 124 | 127 | 125 | 132 |
| LO node loaded Q, code 0 and 7 | 7.50, 6.73 | 7.73, 6.52 | 7.43, 7.00 | 8.12, 7.25 |
| LO node centre, code 0 and 7 (GHz) | 26.87, 25.74 | 27.14, 26.19 | 26.63, 25.37 | 26.97, 26.04 |
| current per side (mA) | 4.25 | 3.74 | 4.80 | 3.77 |
| HBT VCE, DC (V) | 0.44 | 0.32 | 0.56 | 0.28 |
| VB26 (V) | 0.837 | 0.799 | 0.885 | 0.898 |

The bias cell's wider switches raised the current per side at slow from 3.65 to 3.74 mA and at cold from 3.55 to 3.77 mA, which adds 0.17 dB at code 7 at slow and 0.38 dB at cold. The gain still falls by 6.5 dB from fast to slow at every code. About 1.5 dB of that is VT itself, and a current that rises with temperature could not be built from IREF without a loop (see the failure note "bias: a Widlar current did not rise enough with temperature"). A larger l26 favours slow by only 0.1 dB and costs the trim range at fast (see the failure note "buffer26: a larger l26 cost the trim range at fast").

The LO node's loaded Q is above the Q of about 5 in the LO doubler architecture (section 3), because that Q would cost about 3 dB of gain that no corner can spare. Against the first cut of this cell (3.1 mA per side, 1.2 ohm load, 5 um units, l26 = 0.47 nH) the gain at code 7 rose by 1.8 to 2.3 dB, and the slow-to-fast spread at one code stayed near 7 dB.

## 5 Chain results

The figures in the following table come from the whole chain, run by `signoff sim signoff/lo_doubler.toml chain --corner CORNER -j 1` after `make netlists layout`, on the schematic netlists of buffer13, buffer26 and the bias cell and the extracted layout of the core (ltank = 0.70 nH, l13 = 0.52 nH). These runs had the VB26 switch of the bias cell in 16 fingers, which was then put back to 8 fingers for the power-down current (see the bias block note). That change lowers the current per side by 0.02 to 0.08 mA and the buffer26_trim gain by 0.01 to 0.12 dB. The chain at slow with the final cell (same command) again picks code 7 and gives 88.9 to 90.6 mV, with a wake-up of 8.08 ns and 30.8 mW. The VCE extremes are taken over every npn13G2 of the chain and the whole run. These runs predate the detuned 1.5 nH core tank, which raised the core's output by about 2 dB; the chain with it, from `signoff run signoff/lo_doubler.toml` at commit 501e6cb, is tabled in the README.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| trim code | 7 | 7 | 7 | 7 |
| LO amplitude, four pins (mV) | 175.4 to 178.0 | 89.9 to 91.5 | 274.7 to 279.5 | 181.1 to 181.7 |
| image ratio (dB) | -43.2 | -41.7 | -41.2 | -46.7 |
| sequence error (deg) | 0.55 | 0.47 | 0.66 | 0.63 |
| feedthrough, worst pin (dBc) | -54 | -51 | -56 | -56 |
| highest VCE (V) | 1.21 | 1.09 | 1.33 | 1.09 |
| lowest VCE (V) | 0.40 | 0.28 | 0.50 | 0.24 |
| wake-up (ns) | 6.00 | 7.73 | 4.81 | 8.92 |
| wake-up overshoot (%) | 3.7 | 3.2 | 2.4 | 0.3 |
| S11 (dB) | -24.4 | -21.9 | -25.4 | -21.8 |
| power (mW) | 39.8 | 31.1 | 49.9 | 30.7 |

The trim search picks code 7 at every corner. The fast corner lies inside 250 to 350 mV, and typical, slow and cold are short of 250 mV. The slow corner is 8.8 dB short, and the spread from slow to fast at code 7 is 9.7 dB. A 4 ns run of the same chain deck at slow and code 7, made directly in ngspice, read 3.48 mV peak per side at the core tank, where 250 mV at the pin needs 37.1 dB from the tank against about 28.5 dB of buffer26_trim at code 7. The same 4 ns run with the former bias cell gave 84.2 mV against 90.1 mV now, so the bias cell's headroom is worth about 0.6 dB at slow (see the failure note "bias: the series switches took the mirror's headroom at 1.08 V"). The figures of the former chain runs (190, 96 and 231 mV at typical, slow and cold) were taken on the schematic core and cannot be compared with these.

At cold the lowest VCE belongs to the buffer26 HBTs, which reach 0.24 V with the collector swing, below the 0.3 V that the headroom plan aims for, because the cascode now carries 3.85 mA per side at cold in place of 3.55 mA and needs more VGS (DC VCE 0.275 V in buffer26_trim, against 0.284 V before). The power at typical is 39.8 mW, within the specification's 40 mW with little margin. The specification gives the power at typical only, so the 49.9 mW at fast is not held to it.

## 6 Not run

The buffer26_block large-signal bench, the mismatch bench, the powerdown bench and the crossing runs were not run with this version of buffer26. The sensitivity of the I/Q phase to the LO node and to the HBT area draw has not been measured. The core stand-in of buffer26_trim is a resistive source and does not carry the core's own output capacitance or its variation over the corners.
