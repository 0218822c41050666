# buffer26 output stage study

## 1 Result

The study compared a second buffer26 stage in four forms on the real front end: an output stage whose base is held at a voltage, two ways of holding its mean current (a bypassed emitter resistor and an emitter current sink), and a base fed a fixed current. None meets the amplitude at every corner within the trim and the power. The best of them, the emitter sink, was then built as xschem cells and run in the chain, and it read 83 mV at slow and 191 to 195 mV at cold at code 7, below the fourth stage's 131 mV at slow, so it was not kept. The landed one-stage buffer26 stays, and the amplitude at slow and the phase sigma stay pending with this study as their analysis.

The driver stage has more gain than the chain needs at every corner but slow. With the interstage held at the angle rule, the interstage level spreads by 13 to 17 dB from slow to fast at one code (35 to 61 mV at slow, 242 to 322 mV at fast). A stage whose mean current is held turns that spread into a much smaller one in its output current, but a hold that fits under the output cascode at 1.08 V and -40 C is either too weak at fast (the emitter resistor) or leaves slow with too little drive once the core node and the LO node are set for the phase sigma (the emitter sink). Slow then needs about 9 dB more than the built cells give.

## 2 Bench

The study deck is `benches/study/output_stage.sp` with its cell `b26two` in `benches/study/output_stage_cells.spice`, run one corner at a time with `signoff sim signoff/lo_doubler.toml output_stage --corner CORNER --out FOLDER` and the cell's sizes set by `--at`. The front end is real: the bias cell, both buffer13 cells and the doubler core extracted from its layout, driven at -5 dBm through the bondwire and pad models, with the core tanks at ltank. Four `b26two` sides load the tanks and drive the LO pins through the lumped l26 inductors (Q 15) into the upconverter gates modelled one instance per finger.

One side of `b26two` is a driver of Nx=1 instances under an sg13_lv cascode with its gate at VDD, whose drain is the interstage node (a lumped inductor lm of Q 15 to VDD), a 150 fF cap_cmim into the output stage's base with a 3 kohm rppd feed from VBO, and an output stage of Nx=1 instances under its own cascode into the LO node. The output emitters go to VSS through a 2 pF cap_cmim and either an rppd (ve, the drop at the replica's current) or an ideal current sink (sinkon). The study cell uses m on its instances, so it serves the level and headroom runs but not a mismatch run, and its replicas and the emitter sink are ideal current sources of the deck.

Each run takes an operating point, four AC probes at 26 GHz (the interstage node, the output base, the LO pin and the core node) and 3 ns transients from the operating point at code 7 and code 0 (or all eight codes), read over their last 1 ns. The trim is a current scale of the output stage (io, 3.36 from code 0 to code 7, in the ratios 1.19, 1.41 and 2), of the driver (idrv) or of both. The deck's power includes its ideal replica currents, which the built bias draws too.

The runs are listed in the following table by their folder under `build/study/`. Every run sets lm = 1.15n, rm = 0.1, rbo = 3k, cmi = 150f, cpm = 1f and wd = 40u, and the runs of one row share the settings given. The deck's other parameters keep their defaults.

| run | settings |
|---|---|
| os_v1 | nd = 9, l26 = 0.53n, ltank = 2.4n, io = io7 = 0.8m, ve = 0.005 |
| os_ve | as os_v1 with io = io7 = 0.5m, ve = 0.075 |
| os_v4 | as os_v1 with ve = 0.075, trimrange = 3.36, share0 = 0.464 |
| os_s1 | as os_v1 with idrv7 = 3.3m, io = io7 = 1.1m, ve = 0.075, allcodes = 1, trimd = trimo = 1, ra = 1.09, rb = 1.19, rc = 1.41 |
| os_k1 | nd = 9, l26 = 0.53n, ltank = 2.4n, idrv7 = 3.3m, sinkon = 1, rsw = 1e9, io = io7 = 0.9m, ve = 0.1, no = 2 and 4, large = 0 |
| os_k2 | as os_k1 with no = 4, wo = 60u, ve = 0.09, allcodes = 1 |
| os_k4 | as os_k1 with ltank = 2.8n, io = 0.9m, io7 = 1.2m, no = 3, wo = 24u, ve = 0.07, allcodes = 1 |
| os_pad | as os_k4 with large = 0, ltank = 1.5n, 2.2n and 2.8n, cpad = 1f, 40f and 80f |
| os_beta | as os_v1 with idrv7 = 3.3m, rbo = 1e9, ibo = 2u, large = 0 |
| os_area | as os_k4 with allcodes = 0, trimrange = 1, io = 1.2m, area = 1 and 1.1 |

## 3 Figures

The figures of the four forms are listed in the following table at code 7 (c7) and code 0 (c0). Each names its run folder under `build/study/`. The forms have the driver of nine instances, lm = 1.15 nH, the 150 fF coupling and the 3 kohm feed in common. Voltage-held (os_v1) has two output instances at 0.8 mA under a 20 um cascode with the emitters on an rppd of 6 ohm, l26 = 0.53 nH and ltank = 2.4 nH. Emitter resistor (os_v4) has the same cell with a 75 mV emitter drop at every code and the trim on both the driver share and the output current. Emitter sink (os_k4) has three output instances at 1.2 mA at code 7 under a 24 um cascode, an ideal sink with 70 mV of replica drop, its driver at 3.3 mA from an ideal replica, l26 = 0.53 nH and ltank = 2.8 nH. The AC figures are taken at the operating point of the run's default current.

| figure | voltage-held | emitter resistor | emitter sink |
|---|---|---|---|
| interstage at slow c7 (mV) | 55 | 53 | 35 |
| interstage at fast c0 (mV) | 287 | 333 | 327 |
| output 26 GHz current and mean current at c7, slow (mA) | 0.57, 0.76 | 0.55, 0.76 | 0.50, 1.19 |
| output 26 GHz current and mean current at c7, typ (mA) | 1.62, 1.23 | 1.39, 1.03 | 1.36, 1.20 |
| output 26 GHz current and mean current at c7, cold (mA) | 1.16, 0.93 | 0.97, 0.78 | 1.22, 1.19 |
| output 26 GHz current and mean current at c7, fast (mA) | 2.25, 1.78 | 2.06, 1.50 | 1.85, 1.20 |
| LO at slow c7 (mV) | 197 | 190 | 197 |
| LO at cold c7 (mV) | 384 | 321 | 440 |
| LO at fast c0 (mV) | 1011 | 538 | 193 |
| spread, fast over slow at c7 (dB) | 14.6 | 13.6 | 12.5 |
| lowest output HBT VCE at cold c7 (V) | 0.18 | 0.15 | 0.14 |
| highest output HBT VCE at fast c0 (V) | 0.80 | 0.65 | 0.60 |
| lowest driver HBT VCE at cold c7 (V) | 0.23 | 0.23 | 0.24 |
| driver input conductance, typ/slow/fast/cold (mS) | 8.7/10.2/9.0/10.2 | 8.7/10.2/9.0/10.1 | 8.1/9.7/8.0/9.8 |
| output base conductance, typ/slow/fast/cold (mS) | 1.20/1.64/0.95/1.44 | 1.25/1.79/0.96/1.52 | 1.99/2.79/1.61/2.46 |
| LO node R·cos²(theta) at typ (ohm) | 254 | 253 | 281 |
| power at typ, c7 and c0 (mW) | 42.4, 39.7 | 41.4, 37.9 | 40.9, 36.2 |

The output base sits at the angle rule in every form: its total impedance reads -61 to -71 deg against the base's own admittance of 64 to 75 deg. The core node does not: it reads -50 to -56 deg against the driver's 60 to 68 deg with ltank of 2.4 to 2.8 nH (run os_pad shows that 80 fF of pad at the driver input with ltank = 2.8 nH brings it to -64 deg at typ, for 2.2 dB less level at the core).

The fourth form, a base fed a fixed current, was run as an operating point only (run os_beta). With 2 uA into two instances the output stage draws 0.61 mA at slow, 1.40 mA at typ, 1.50 mA at cold and 3.76 mA at fast, so its mean current follows a beta that spreads from 305 to 1880, 15.8 dB from slow to fast. Its base would also charge its coupling through microamperes at wake-up. It was not run further.

The I/Q phase moved by one output instance at area 1.1 is given in section 5. The output cascode's mismatch alone was not run.

## 4 The emitter sink built

The emitter sink is the only form whose mean current holds at every corner (1.19 to 1.20 mA at code 7 and 0.35 mA at code 0), and its level spreads least. It was built as xschem cells: buffer26 as a driver of eight or nine instances and an output stage of four instances per side over an sg13_lv sink, and the bias with a VBO replica and the trim as three cascaded mirrors whose leg ratios the TRIM bits switch, on the sinks' master. The top level gained the interstage inductors. Both built cuts were run in the whole chain with `signoff sim signoff/lo_doubler.toml chain` and the LO level per code on a large-signal deck of the whole chain; their cells were not committed.

The two cuts are listed in the following table. The first has nine driver instances, no pad at the core node, l26 = 0.53 nH and mirror ratios of 1.19, 1.41 and 2. The second has eight driver instances for the power, a 60 fF pad at each driver input for the core node's angle, l26 = 0.51 nH for the LO node's R·cos²(theta) of about 220 ohm, ratios of 1.16, 1.35 and 1.81 for the step, a 0.25 mA VBO replica in place of 0.5 mA, and a sink seven times its master in place of six.

| figure | first cut | second cut |
|---|---|---|
| chain amplitude, typ (mV, code) | 328 to 330 (4) | 313 to 316 (7) |
| chain amplitude, slow | not run | 83 to 84 (7) |
| chain amplitude, fast | not run | 348 to 349 (1) |
| chain amplitude, cold | not run | 191 to 195 (7) |
| power at typ (mW) | 40.59 | 39.18 |
| wake-up, typ/slow/fast/cold (ns) | 6.73/-/-/- | 7.04/9.69/6.92/10.23 |
| wake overshoot, typ/fast (%) | 8.8/- | 2.4/49.6 |
| lowest HBT VCE at cold (V) | not run | 0.16 |
| LO range, code 7 less code 0, typ/slow/fast/cold (dB) | 8.2/-/-/- | 6.2/5.1/7.3/6.2 |
| largest LO step, typ/slow/fast/cold (dB) | 1.69/-/-/- | 1.34/1.09/1.67/1.37 |

The second cut misses the amplitude at slow and cold, the wake-up at cold, the trim range at slow and the trim step at fast, where the fourth stage misses the amplitude at slow alone. Against the study's emitter sink it loses about 7 dB at slow. About 2 dB of that is the core node's pad, 1.2 dB the LO node's lower l26, 1 dB the eighth driver instance, and the rest the real sink, which has only 80 to 93 mV across it at the operating point, and the real VBO replica.

## 5 Phase of one output instance

One output instance at area 1.1 (Nx=1.1 on one instance of the P side of the I output stage, every other device nominal) moved the I/Q phase error at code 7 from -0.369 deg to -0.274 deg, by 0.094 deg, in runs os_area of the emitter-sink study cell at typ (three output instances at 1.2 mA, its output base at -72.9 deg against its own small-signal admittance at 71.4 deg, 83 mV of base drive). With twelve output instances each drawing a 10 % sigma of area, that is about 0.33 deg of phase sigma from the output stage alone, against the 0.05 deg of its budget. The angle rule is set on the small-signal admittance, while the held stage runs at about three thermal voltages of drive at typ, where its input admittance under drive has another angle.

## 6 Why slow falls short

Slow (ss, wcs, 1.08 V, 85 C) loses in every stage at once. The core's differential output reads 6.1 mV at slow against 9.4 mV at typ and 12.2 mV at fast (run os_k2). The driver's gain to the interstage falls with VT and with the HBT's gain at 26 GHz, so the interstage reads 35 to 61 mV at slow against 100 to 170 mV at typ for the same driver current. At slow the output stage therefore works near 0.9 to 1.7 thermal voltages of drive at its base, where its 26 GHz current is 0.4 to 0.75 of its mean current in every form, while at fast and cold a held stage gives 1.0 to 1.55 times its mean. The spread that remains at one code (12.5 dB for the emitter sink) leaves slow at 197 mV at code 7 when fast is held near 193 mV at code 0.

Every measure that the phase sigma needs costs level at slow. The core node at the angle rule of the driver costs about 2 dB, the LO node at R·cos²(theta) of 230 ohm about 1.2 dB, and the output base at the angle rule leaves it at about a third of the interstage's parallel resistance. More driver current would buy level at slow, but the power at typ allows at most eight or nine driver instances with the emitter sink's bias.

A hold that is strong at fast needs headroom at the emitter that cold does not give. The emitter resistor fits with 75 mV of drop and lets the mean current rise from 0.78 to 1.50 mA at fast. The emitter sink holds the mean current exactly but needs its base near 0.96 to 1.02 V at cold (runs os_k1 and the second cut), 60 to 120 mV under VDD, which leaves 0.14 to 0.16 V of VCE on the output HBT, far below the card's fitted range.

## 7 Not run

The output cascode's mismatch alone, a 30-sample mismatch run of the built cuts, the model bench on them and the wake-up of each new bias node on its own were not run, because the second cut already missed the amplitude at two corners. The built cuts were not run at the corner crossings.
