# LO node and upconverter load

## 1 Method

The LO node is OUTP (OUTN) of buffer26, the cascode drains and the LO pin, loaded by the series R-L from VDD and the upconverter's gates. The study deck benches/study/lo_node.sp holds the bias cell, both buffer26 cells with their lumped l26 inductors (Q 15 at 26 GHz) and the `lo_load`, with every core output fed by a source behind 30 ohm on the real 1.5 nH tank, as in the buffer26 trim bench. An rppd of w 100 um is added between each cell's LDP (LDN) and its inductor, in series with the cell's own 0.58 ohm, and is shorted for the points without one. Each point is set by alterparam at code 4 and runs an operating point and three AC analyses at 26 GHz. The impedance comes from a 1 A probe into LO_QP with the signal off, the gain is v(LO_IP) over v(COIP) with both paths driven in quadrature, and the sensitivity is the change of the I/Q phase, v(LO_QP)-v(LO_QN) against v(LO_IP)-v(LO_IN), for 1 fF added from LO_QP to ground. The parallel R is 1/Re(1/Z), and R·cos²(theta) is Re(Z). The gates are modelled one instance per finger (ten one-finger sg13_lv_nmos of w 1 um, l 0.13 um per gate, two gates per pin), and the former load (one ten-finger instance per gate) is kept as a recorded run at the landed point. The gates' sigma is the sample sigma of the I/Q phase over seeds 1 to 4 from the same AC analysis, with the kit's lv MOS mismatch section loaded and `mm_ok=0` on every instance of the bias and buffer26 cells, so only the load draws. An instance with `mm_ok=0` takes no draw, which shifts the load's draws to other numbers than a full mismatch run of the same seed gives. For a sigma over four seeds this is acceptable, and the draws are the same at every point of one seed, so the points compare on the same draws.

## 2 Results

Every figure below comes from the schematic netlists of buffer26 and the bias cell (`make netlists`). The nominal figures come from `signoff sim signoff/lo_doubler.toml lo_node --corner CORNER --out RUNFOLDER` at CORNER = typ and slow. The sigma comes from `python3 benches/study/lo_node_mismatch.py RUNFOLDER/spec/lo_node/CORNER OUT`, which copies that run's deck, loads the mismatch section, sets the seed and runs ngspice directly, and from the same command with `--points 10 --former-load` for the former load. The nominal row of the former load was the typical run deck with the former load in place, run directly in ngspice. The series R is the added rppd's value from the operating point (0 where it is shorted), on top of the cell's 0.58 ohm.

The study points at code 4 are listed in the following table. Points 1 to 9 are the grid, point 10 is the landed load, point 11 is the recommended one and point 12 is the node as built (l26 = 0.42 nH), run at all four corners after the study chose the line-up.

| point | corner | series R (ohm) | l26 (nH) | \|Z\| (ohm) | angle (deg) | parallel R (ohm) | R·cos² (ohm) | gain (dB) | I/Q phase per fF on LO_QP (deg) | gates' sigma, 4 seeds (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | typ | 0 | 0.35 | 230.8 | 48.7 | 349.6 | 152.3 | 23.37 | -0.80 | 0.066 |
| 2 | typ | 1.74 | 0.35 | 216.4 | 42.5 | 293.4 | 159.6 | 22.77 | -0.85 | 0.070 |
| 3 | typ | 2.78 | 0.35 | 208.1 | 39.1 | 268.0 | 161.5 | 22.40 | -0.86 | 0.072 |
| 4 | typ | 0 | 0.38 | 313.5 | 33.9 | 377.6 | 260.3 | 26.37 | -1.47 | 0.119 |
| 5 | typ | 1.74 | 0.38 | 281.8 | 28.0 | 319.2 | 248.7 | 25.35 | -1.39 | 0.114 |
| 6 | typ | 2.78 | 0.38 | 265.2 | 25.0 | 292.7 | 240.3 | 24.77 | -1.34 | 0.110 |
| 7 | typ | 0 | 0.41 | 392.8 | 10.7 | 399.7 | 386.1 | 28.60 | -2.21 | 0.183 |
| 8 | typ | 1.74 | 0.41 | 338.3 | 7.6 | 341.3 | 335.3 | 27.15 | -1.89 | 0.158 |
| 9 | typ | 2.78 | 0.41 | 312.6 | 6.0 | 314.3 | 310.8 | 26.38 | -1.74 | 0.146 |
| 10 | typ | 0 | 0.45 | 381.9 | -23.0 | 415.1 | 351.4 | 28.31 | -1.90 | 0.167 |
| 10, former load | typ | 0 | 0.45 | 431.1 | 7.2 | 434.6 | 427.7 | 29.52 | -2.46 | 1.41 |
| 11 | typ | 0 | 0.36 | 256.0 | 44.6 | 359.3 | 182.3 | 24.38 | -0.98 | 0.081 |
| 10 | slow | 0 | 0.45 | 413.2 | -14.6 | 427.0 | 399.8 | 25.61 | -2.19 | 0.191 |
| 11 | slow | 0 | 0.36 | 241.8 | 48.9 | 368.0 | 158.8 | 20.49 | -0.84 | 0.070 |
| 12 built | typ | 0 | 0.42 | 404.7 | 1.6 | 404.9 | 404.6 | 28.93 | -2.30 | not run |
| 12 built | slow | 0 | 0.42 | 407.5 | 11.3 | 415.5 | 399.6 | 25.53 | -2.29 | not run |
| 12 built | fast | 0 | 0.42 | 396.0 | -7.3 | 399.2 | 392.8 | 32.09 | -2.20 | not run |
| 12 built | cold | 0 | 0.42 | 430.4 | 7.2 | 433.8 | 427.0 | 29.30 | -2.46 | not run |

The per-finger load holds more gate capacitance than the former one. A direct ngspice AC run of one gate at tt (gate at 1.19 V, drains and sources at 0.3 V) gave 19.4 fF for ten one-finger instances against 15.9 fF for one ten-finger instance at 26 GHz, 7.1 fF more per pin. With it the landed l26 of 0.45 nH puts the node on the capacitive side (-23.0 deg), and the inductive side near 45 deg needs about 0.36 nH.

On the inductive side the added series resistor barely moves R·cos²(theta). At a fixed l26 it lowers the parallel R and the angle together, so R·cos²(theta) moves by 9 ohm at 0.35 nH and 20 ohm at 0.38 nH while the gain falls by 1.0 and 1.6 dB. Only near resonance (0.41 nH) does it lower R·cos²(theta) by 75 ohm, for 2.2 dB. l26 sets R·cos²(theta), and the sensitivity and the gates' sigma follow it (about 0.0055 deg per fF and 0.00045 deg of sigma per ohm at typical). The top of the span is about 400 ohm at resonance, set by the Q 15 inductor and the node's other losses. The former load's 1.41 deg and the per-finger load's 0.167 deg at the landed point are AC figures on different draws, and they differ from the 1.20 and 0.77 deg recorded on the chain's transient runs. A sigma of four seeds can be off by a factor of about 1.6 either way.

## 3 Recommended point

l26 = 0.36 nH with no added series resistor (the cell's 0.58 ohm alone) gives R·cos²(theta) = 182 ohm at 44.6 deg at typical, within the 230 ohm of the line-up rule, with 0.98 deg per fF and a gates' sigma of 0.081 deg. It costs 3.9 dB of gain at code 4 against the landed node with the same load (24.38 against 28.31 dB) and 5.1 dB against the former load's 29.52 dB. At slow the same point gives 158.8 ohm at 48.9 deg, 0.84 deg per fF, a gates' sigma of 0.070 deg and 20.49 dB. The node moves further to the inductive side at slow, not towards resonance, so the gain falls by 3.9 dB from typical, where the landed node falls by 2.7 dB. The gain at slow that the line-up rule expects from the inductive side is therefore not found in this bench.

## 4 Not run

The fast and cold corners, a transient check of the AC phase figures and any run of the chain or the mismatch bench with the per-finger load were not run.
