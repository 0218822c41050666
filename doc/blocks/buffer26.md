# buffer26: 26 GHz LO output buffer

## 1 Design

buffer26 takes one differential 26 GHz output of the doubler core (I or Q) and drives two LO pins of the upconverter. It is a pseudo-differential common-emitter pair of npn13G2. Each side has a signal transistor and a dump transistor on the same collector, each built of eight separate Nx=1 instances so that the kit's per-instance area draw averages out. The trim steers a fixed 3.0 mA per side between the two, so the DC drop across the load (X26) does not move with the code. The split is set by the bias cell through VBS (signal bases) and VBD (dump bases).

Each input is AC-coupled through a 200 fF cap_cmim and fed from VBS through a 2 kohm rppd. The two base feeds meet at VBS, and the P and N dump bases share VBD, so both nets are virtual grounds for the differential signal (see the failure note buffer26-dump-base). Each emitter group has its own 7.9 ohm rppd, which is 64 ohm per emitter, the value of the bias replica.

Each collector sits on a series load: a 78 ohm rppd from VDD to the LDP or LDN port, then a lumped inductor outside the cell from that port to the collector (OUTP or OUTN), which is also the LO pin. A 0.6 pF cap_cmim across each load resistor takes it out of the tank at 26 GHz (see the failure note buffer26-load-resistor). With it the inductor alone tunes the LO node, about 90 fF of upconverter gates, HBT collectors and wiring.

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

The top level places one lumped `ind` per side from LDP (LDN) to OUTP (OUTN) with l = 0.42 nH, q = 15 and f = 26 GHz. The AC sweep of buffer26_tb.sp puts the LO node's zero-phase point at 25.9 GHz with it, at 125 ohm for a single-ended probe.

## 3 Devices

The device sizes of one side are listed in the following table. The other side is a copy with its own instances.

| device | type | size | reason |
|---|---|---|---|
| QS1 to QS8 | npn13G2 | Nx=1 each | signal transistor, eight instances |
| QD1 to QD8 | npn13G2 | Nx=1 each | dump transistor, eight instances |
| RES, RED | rppd | w 24.8 um, l 0.5 um | 7.9 ohm; a 6.2 um copy is the replica's 32 ohm for two emitters |
| RB | rppd | w 1 um, l 7.6 um | 2 kohm base feed, light load on the core tank |
| CIN | cap_cmim | 11.5 x 11.5 um | 200 fF coupling, 0.4 ns with RB for wake-up |
| RL | rppd | w 4 um, l 0.95 um | 78 ohm, X26 near 0.25 V with the inductor's 4.6 ohm |
| CL | cap_cmim | 20 x 20 um | 0.6 pF bypass of RL at 26 GHz |
| CWI, CWO, CWL, CWB | cparasitic | 5, 5, 5, 2 fF | estimated wire loads |

## 4 Results at typical

The figures below come from benches/blocks/buffer26_tb.sp at tt, 1.2 V, 27 C, transistors from the schematic netlist, with the bias cell setting VBS and VBD. Both I and Q instances are driven by a 60 mV peak per side sine at 26 GHz through 100 ohm. Amplitudes are the 26 GHz DFT of LO_IP over the last 1 ns of a 3 ns run.

| code | LO amplitude (mV) | step (dB) | X26 (V) | LO DC (V) | current per side (mA) |
|---|---|---|---|---|---|
| 0 | 151.5 | | 0.249 | 0.951 | 2.97 |
| 1 | 166.8 | 0.84 | 0.246 | 0.954 | 2.95 |
| 2 | 177.1 | 0.52 | 0.244 | 0.956 | 2.91 |
| 3 | 184.4 | 0.35 | 0.241 | 0.959 | 2.88 |
| 4 | 189.4 | 0.23 | 0.238 | 0.962 | 2.85 |
| 5 | 193.5 | 0.19 | 0.235 | 0.965 | 2.81 |
| 6 | 196.8 | 0.15 | 0.231 | 0.969 | 2.76 |
| 7 | 199.6 | 0.12 | 0.227 | 0.973 | 2.72 |

The trim is monotonic with a largest step of 0.84 dB, and its range is 2.4 dB. The collector-emitter voltage stays between 0.75 V (trough) and 1.16 V (peak) over all codes. LO_IN and LO_QP agree with LO_IP within 0.5 mV.

An AC run of the same bench (input sources at 1 V differential, no LO probe) gives 95 fF and -4.3 mS at each input at 26 GHz, seen through the coupling capacitor.

## 5 Open items

The following rows are not met at typical.

| item | target | result |
|---|---|---|
| LO amplitude at code 4 | 300 mV | 189 mV |
| trim range | at least 6 dB | 2.4 dB |
| input capacitance | below a fifth of the core tank node | 95 fF, so the tank node must exceed 475 fF |
| input conductance | positive | -4.3 mS, stable only while the core tank loads each input with more than 4.3 mS |

The amplitude and range are short because the 100 ohm source drives the signal transistors' input capacitance, which grows with their current, so the collector current follows fT more than gm (see the failure note buffer26-trim-range). The signal group also runs 10 % below its replica at code 7 because of the base current in RB. Corners have not been run.
