# buffer26: 26 GHz LO output buffer

## 1 Design

buffer26 takes one differential 26 GHz output of the doubler core (I or Q) and drives two LO pins of the upconverter. It is a pseudo-differential common-emitter pair of npn13G2. Each side has a signal transistor and a dump transistor on the same collector, each built of eight separate Nx=1 instances so that the kit's per-instance area draw averages out. The trim steers a fixed 3.0 mA per side between the two, so the DC drop across the load (X26) does not move with the code. The split is set by the bias cell through VBS (signal bases) and VBD (dump bases).

Each input is AC-coupled through a 200 fF cap_cmim and fed from VBS through a 2 kohm rppd. The two base feeds meet at VBS, and the P and N dump bases share VBD, so both nets are virtual grounds for the differential signal (see the failure note "buffer26: collector loss through the dump transistors"). Each emitter group has its own 7.9 ohm rppd, which is 64 ohm per emitter, the value of the bias replica.

Each collector sits on a series load: a 78 ohm rppd from VDD to the LDP or LDN port, then a lumped inductor outside the cell from that port to the collector (OUTP or OUTN), which is also the LO pin. A 0.6 pF cap_cmim across each load resistor takes it out of the tank at 26 GHz (see the failure note "buffer26: the load resistor held the LO node far below 300 mV"). With it the inductor alone tunes the LO node, about 90 fF of upconverter gates, HBT collectors and wiring.

## 2 Ports

The ports are listed below in the order in which the subcircuit is netlisted.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |
| INP, INN | input | core tank outputs, DC 0 V, AC-coupled inside the cell |
| OUTP, OUTN | inout | collectors and LO pins, to the upconverter and the lower end of the inductors |
| LDP, LDN | inout | load resistor nodes, to the upper end of the inductors |
| VBS | input | signal base bias from the bias cell |
| VBD | input | dump base bias from the bias cell |

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l = 0.42 nH, q = 15 and f = 26 GHz. The AC run of section 4 puts the LO node's zero-phase point at 26.06 GHz with it, at 345 ohm for a single-ended probe.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances.

| device | type | size | reason |
|---|---|---|---|
| QS1 to QS8 | npn13G2 | Nx=1 each | signal transistor, eight instances |
| QD1 to QD8 | npn13G2 | Nx=1 each | dump transistor, eight instances |
| RES, RED | rppd | w 24.8 um, l 0.5 um | 7.9 ohm, and a 6.2 um copy is the replica's 32 ohm for two emitters |
| RB | rppd | w 1 um, l 7.6 um | 2 kohm base feed, light load on the core tank |
| CIN | cap_cmim | 11.5 x 11.5 um | 200 fF coupling, 0.4 ns with RB for wake-up |
| RL | rppd | w 4 um, l 0.95 um | 78 ohm, X26 near 0.25 V with the inductor's 4.6 ohm |
| CL | cap_cmim | 20 x 20 um | 0.6 pF bypass of RL at 26 GHz |
| CWI, CWO, CWL, CWB | cparasitic | 5, 5, 5, 2 fF | estimated wire loads |

## 4 Results at typical

The figures in the following table come from the schematic netlists and benches/blocks/buffer26_tb.sp, run by `signoff sim signoff/lo_doubler.toml buffer26_block --corner typ` (tt, 1.2 V, 27 C). The bias cell sets VBS and VBD from TRIM, and both buffers drive their 0.42 nH inductors and the upconverter gates. The core output is stood in for by a 26 GHz source behind 133 ohm on each node (four switches of about 530 ohm), with 25 fF of cparasitic for the switch drains and wiring, on the real 0.62 nH tank. Its EMF of 32.4 mV gives 55 mV at the tank node at code 4, the level that the core_block bench measures there. Amplitudes are the 26 GHz DFT over the last 1 ns of a 3 ns run at each code, and the LO amplitude is the mean of the four pins. VCE is the worst of the signal and dump transistors of both buffers.

| code | LO (mV) | step (dB) | tank node (mV) | X26 (V) | VCE min (V) | VCE max (V) | current per side (mA) | VBS (V) | VBD (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 134.7 | | 37.4 | 0.247 | 0.80 | 1.09 | 2.96 | 0.794 | 0.840 |
| 1 | 179.0 | 2.47 | 43.2 | 0.247 | 0.76 | 1.13 | 2.96 | 0.804 | 0.834 |
| 2 | 219.3 | 1.77 | 48.1 | 0.246 | 0.72 | 1.17 | 2.95 | 0.813 | 0.827 |
| 3 | 254.9 | 1.30 | 52.2 | 0.245 | 0.68 | 1.21 | 2.93 | 0.821 | 0.820 |
| 4 | 283.3 | 0.92 | 55.3 | 0.243 | 0.65 | 1.24 | 2.90 | 0.827 | 0.813 |
| 5 | 308.5 | 0.74 | 57.7 | 0.240 | 0.63 | 1.26 | 2.87 | 0.834 | 0.804 |
| 6 | 329.0 | 0.56 | 59.4 | 0.237 | 0.61 | 1.29 | 2.83 | 0.839 | 0.794 |
| 7 | 345.9 | 0.44 | 60.8 | 0.233 | 0.59 | 1.31 | 2.79 | 0.845 | 0.780 |

The trim is monotonic with a range of 8.2 dB. X26 stays between 0.233 and 0.247 V, and VCE between 0.59 and 1.31 V. Code 4 gives 283 mV, as the chain does at typical. The drive at the tank node rises with the code (37 to 61 mV), which points to a negative input conductance of buffer26 that grows with its signal current. The small-signal run below was made at code 4 only.

The small-signal run of the same bench at code 4 gives the figures in the following table.

| figure | value |
|---|---|
| LO node zero-phase frequency, single-ended probe | 26.06 GHz |
| LO node impedance at 26 GHz | 345 ohm |
| conductance of the tank node without the core, at 26 GHz | -3.0 mS per side |
| the same, lowest from 20 to 32 GHz | -3.1 mS per side |
| buffer26 input at 26 GHz, less the tank and the 25 fF | -4.3 mS and 95 fF per side |

## 5 Open items

The following rows are not met at typical.

| item | target | result |
|---|---|---|
| trim step | at most 1.5 dB | 2.47 dB (code 0 to 1) and 1.77 dB (code 1 to 2) |
| input capacitance | below a fifth of the core tank node | 95 fF of the 120 fF node |
| input conductance | positive | -4.3 mS, and the tank node is at -3.0 mS per side without the core |

The first steps are large because the signal current moves from 3 to 4 units of 12 (see the failure note "buffer26: first trim steps of 2.5 and 1.8 dB"). The tank node is held stable only by the core's switches (see the failure note "buffer26: the core tank node is regenerative without the core"). The total current per side falls from 2.96 mA at code 0 to 2.79 mA at code 7, so the steering does not hold the total exactly. Corners and mismatch were not run with this bench. The chain and mismatch benches cover them.
