# Doubler core output level: line-up study

## 1 Method

The doubler core's 26 GHz output was measured against three knobs, one at a time, at typ and slow: the drive from buffer13 (the gate and signal peaks a and A), the switch overdrive Vov, and the switch width. Each knob has its own deck under benches/study/, built on the core block testbench: two buffer13 cells with their 0.52 nH inductors drive the core from the pads at -5 dBm per differential port, each 1.5 nH output tank carries a real buffer26 at trim code 4 with its 0.47 nH inductors and the upconverter LO gates, and VDD is ideal. Each point is a 5 ns transient whose tones are taken by a DFT over the last 26 periods of 13 GHz, followed by an AC run at the operating point for the tank impedance. The core output is the mean 26 GHz amplitude of the four output nodes (OIP, OIN, OQP, OQN), so per side. g, dtheta and the image ratio are taken at the core outputs as in the chain. The triode margin is Vov - 50 mV - a - A/2 with a and A at the worst of the four phases, and the 39 GHz figure is the worst ratio of 39 GHz to 13 GHz over the four gate nodes and the four signal nodes. Vov is VG less the threshold of one switch, taken by linear extrapolation at 10 mV drain.

Every figure was made by `signoff sim signoff/lo_doubler.toml BENCH --corner typ|slow --out /tmp/runs-corestudy/RUN` with the netlists of `make netlists layout model` at commit 88c6893 plus the study decks. Bias, buffer13 and buffer26 are their schematic netlists in every run. The core is the extracted layout in the drive, buffer13 and overdrive benches, and a scaled copy of the schematic netlist in the width bench, because the extracted netlist of the drawn core cannot be scaled.

The benches are listed in the following table.

| bench | deck | core | knob | runs (typ, slow) |
|---|---|---|---|---|
| study_drive    | benches/study/core_drive.sp    | extracted layout | EMF of the four pad sources at 100, 125 and 150 % of -5 dBm | drive_typ, drive_slow |
| study_buffer13 | benches/study/core_buffer13.sp | extracted layout | copy of buffer13 in the deck: as drawn, 80 ohm load resistors, AC emitter bypass | buffer13_typ, buffer13_slow |
| study_vov      | benches/study/core_vov.sp      | extracted layout | VG from a bench source at Vth + 370, 320 and 280 mV | vov_typ, vov_slow |
| study_width    | benches/study/core_width.sp    | schematic copy   | every switch and dummy width at 60, 80, 100 and 150 % | width_typ2, width_slow |

With the extracted core the landed design gives 5.84 mV per side at typ and 4.10 mV at slow in these benches (point drive100). The block note of the doubler core quotes 7.0 and 5.3 mV from the schematic core at the bias of its own run. The schematic core gives 6.60 mV at typ here (point width100).

## 2 Drive level

The drive was raised by scaling the EMF of all four pad sources, which raises the base swing of buffer13 past its 70 mV limit and stands for a buffer13 with more gain. The results are listed in the following table. Figures given as two values are typ / slow. The margin is the lower of typ and slow.

| point | a (mV) | A (mV) | Vov (mV) | width | output typ (mV) | output slow (mV) | triode margin (mV) | g | dtheta (deg) | image typ (dB) | image slow (dB) | 39 GHz, gate and signal (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drive100 | 108 / 105 | 137 / 131 | 383 / 397 | 6 um | 5.84  | 4.10 | 157 | 0.988 / 0.984 | +0.21 / +0.19 | -44.1 | -41.9 | 0.02, 0.03 / 0.08, 0.09 |
| drive125 | 137 / 132 | 173 / 165 | 383 / 397 | 6 um | 9.15  | 6.34 | 110 | 1.012 / 1.004 | +0.07 / +0.08 | -44.8 | -53.6 | 0.08, 0.04 / 0.14, 0.14 |
| drive150 | 166 / 160 | 210 / 198 | 383 / 397 | 6 um | 12.98 | 8.92 | 62  | 1.042 / 1.029 | +0.04 / +0.05 | -33.8 | -36.8 | 0.18, 0.13 / 0.22, 0.21 |

The output follows a·A to within about 6 %, and the image ratio is set by g, which rises with the drive as the switches' odd-order term grows. At 150 % the triode margin is still 62 mV, but g is 4 % high at typ and the image misses -35 dB. The buffer13 collector swing at typ is 149, 189 and 229 mV, the lowest HBT VCE at slow is 0.69, 0.65 and 0.60 V, and the two buffers draw 13.5, 13.8 and 14.3 mA from VDD at typ.

## 3 buffer13 variants

Two buffer13 changes at the same DC current were tried in a copy of the cell inside the deck. Variant 0 is the copy as drawn. Variant 1 lengthens each load resistor from 1.92 to 2.75 um (57 to about 80 ohm). Variant 2 adds to each emitter a second rppd equal to the emitter resistor (w 20 um, l 0.6 um) in series with a 73 x 73 um cap_cmim (about 8 pF) to VSS, which halves the emitter degeneration at 13 GHz and leaves the DC current unchanged. The results are listed in the following table, in the form of section 2.

| point | a (mV) | A (mV) | Vov (mV) | width | output typ (mV) | output slow (mV) | triode margin (mV) | g | dtheta (deg) | image typ (dB) | image slow (dB) | 39 GHz, gate and signal (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| variant0, as drawn     | 108 / 105 | 137 / 131 | 383 / 397 | 6 um | 5.84 | 4.10 | 157 | 0.988 / 0.984 | +0.21 / +0.19 | -44.1 | -41.9 | 0.02, 0.03 / 0.08, 0.09 |
| variant1, 80 ohm load  | 111 / 108 | 140 / 134 | 383 / 397 | 6 um | 6.12 | 4.25 | 153 | 0.990 / 0.986 | +0.17 / +0.17 | -45.5 | -42.7 | 0.02, 0.04 / 0.09, 0.09 |
| variant2, emitter bypass | 134 / 126 | 170 / 156 | 383 / 397 | 6 um | 8.81 | 5.77 | 114 | 1.008 / 0.998 | +0.07 / +0.11 | -48.1 | -56.0 | 0.07, 0.03 / 0.10, 0.10 |

Variant 0 repeats the drawn cell's figures, so the copy is exact. The load resistors carry little of the 13 GHz load, because the 0.6 pF capacitor between LDP and LDN puts them at a virtual ground, and variant 1 gains only 0.4 dB while the lowest VCE at slow falls from 0.69 to 0.63 V. Variant 2 raises the collector swing at typ from 149 to 185 mV, close to the 125 % drive point, at a DC current of 13.8 mA for both buffers under drive (13.5 mA as drawn). The lowest VCE at slow is 0.67 V.

## 4 Overdrive

VG was taken from a bench source through 5 ohm, and the bias cell's VG output was left on its replica alone. The results are listed in the following table, in the form of section 2.

| point | a (mV) | A (mV) | Vov (mV) | width | output typ (mV) | output slow (mV) | triode margin (mV) | g | dtheta (deg) | image typ (dB) | image slow (dB) | 39 GHz, gate and signal (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vov370 | 111 / 111 | 140 / 137 | 370 | 6 um | 6.21 | 4.54 | 139 | 0.992 / 0.990 | +0.16 / +0.12 | -47.3 | -45.9 | 0.02, 0.03 / 0.08, 0.08 |
| vov320 | 124 / 122 | 157 / 151 | 320 | 6 um | 7.82 | 5.48 | 68  | 1.012 / 1.006 | +0.01 / +0.03 | -44.3 | -50.5 | 0.02, 0.03 / 0.07, 0.08 |
| vov280 | 137 / 132 | 173 / 164 | 280 | 6 um | 9.30 | 6.30 | 7   | 1.036 / 1.024 | +0.07 / +0.07 | -35.1 | -38.5 | 0.05, 0.02 / 0.06, 0.07 |

A lower Vov raises the output twice over, through 1/Vov and because the switches load buffer13 less, so a and A rise by about a quarter from 370 to 280 mV. At 280 mV the triode margin is 7 mV and the image at typ is on the -35 dB line. At typ the bias cell gives 383 mV and at slow 397 mV, so vov370 sits 13 and 27 mV below the landed overdrive. These runs do not cover cold, where the replica's overdrive is about 60 mV lower than at typ (block note of the doubler core, section 1), so a lower overdrive set at typ leaves no margin at cold.

## 5 Switch width

The width bench replaces the core with a copy of its schematic netlist in which every switch and dummy width is multiplied by one factor (the 5 % narrower sin quads keep their ratio). The figures are from the schematic core and are compared with its own 100 % point, not with the extracted one. The results are listed in the following table, in the form of section 2. The width column gives the I·I and Q·Q switch width.

| point | a (mV) | A (mV) | Vov (mV) | width | output typ (mV) | output slow (mV) | triode margin (mV) | g | dtheta (deg) | image typ (dB) | image slow (dB) | 39 GHz, gate and signal (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| width60  | 155 / 164 | 174 / 182 | 383 / 397 | 3.6 um | 7.61 | 6.12 | 91  | 1.003 / 1.005 | -0.46 / -0.26 | -47.5 | -49.0 | 0.31, 0.35 / 0.20, 0.22 |
| width80  | 133 / 139 | 155 / 160 | 383 / 397 | 4.8 um | 7.45 | 5.94 | 122 | 0.991 / 0.992 | -0.24 / -0.10 | -45.8 | -48.2 | 0.28, 0.31 / 0.16, 0.17 |
| width100 | 113 / 117 | 136 / 139 | 383 / 397 | 6 um   | 6.60 | 5.23 | 152 | 0.982 / 0.984 | +0.03 / +0.10 | -41.0 | -41.7 | 0.22, 0.25 / 0.12, 0.12 |
| width150 | 77 / 79   | 99 / 99   | 383 / 397 | 9 um   | 4.22 | 3.37 | 207 | 0.978 / 0.978 | +0.58 / +0.47 | -38.3 | -38.6 | 0.12, 0.10 / 0.09, 0.06 |

Wider switches lower the output. Their gate and port capacitance loads buffer13 harder than their lower resistance helps, and at 150 % a and A fall by a third. Narrower switches raise the output by at most 1.2 dB at typ and 1.4 dB at slow (60 %), and the tank moves, from 26.4 ohm at -51 deg at 100 % to 30.7 ohm at -56 deg at 60 % (typ), away from the angle rule of the LO doubler architecture (section 3), so the 75 fF output capacitors would have to be set again. The schematic core shows about ten times the 39 GHz of the extracted core at the same drive, and at 80 and 60 % it exceeds at typ the 0.3 % that the design review (R2) allows.

## 6 Recommendation

The largest measured core output that keeps the image ratio at or under -35 dB and a positive triode margin at typ and slow is the 125 % drive point, 9.15 mV per side at typ and 6.34 mV at slow with the extracted core. Against the landed core in the same bench (5.84 and 4.10 mV) that is +3.9 dB at typ and +3.8 dB at slow, with a margin of 110 mV and an image of -44.8 dB at typ and -53.6 dB at slow. Between 125 and 150 % the image at typ crosses -35 dB near 145 % of drive by interpolation of g, which would give about 12 mV at typ. That point was not run.

The change that delivers this drive within the power is the buffer13 emitter bypass (variant 2). It gives 8.81 mV at typ and 5.77 mV at slow, +3.6 dB and +3.0 dB against the landed core, with the image at -48.1 and -56.0 dB and a margin of 114 mV. It keeps the DC current and the 70 mV base limit, costs four cap_cmim of about 8 pF (73 x 73 um each, about 21,000 um² in all) and four rppd of 11 ohm, and lowers the lowest HBT VCE at slow from 0.69 to 0.67 V. It needs no change to the drawn core. A lower overdrive gives as much (9.30 mV at 280 mV) only with 7 mV of triode margin and the image on the limit at typ, and it changes the bias cell's VG replica. A narrower switch gains at most 1.2 to 1.4 dB on the schematic and needs the drawn core and its tank capacitors redone.

## 7 Not run

Cold and fast were not run, and no point combines two knobs. The emitter bypass was not run at cold, where the triode margin of the landed core is smallest (93 mV), nor in the chain, and its 39 GHz at fast, its S11 and its wake-up were not measured. The width points use the schematic core, not an extraction of a redrawn one. The 145 % drive point of section 6 is an interpolation.
