# chain: LO amplitude under 250 mV at slow

The amplitude row asks for 250 to 350 mV single-ended peak at each LO output after the trim search, at every corner. The reworked chain misses it at three corners, because the core delivers far less at its tank than the plan assumed (about 15 mV per side for 0.5 mA into 30 ohm) and buffer26 cannot make up the difference within the power budget. Each attempt below was a whole chain run on the project's chain bench.

The attempts and their figures are listed in the following table.

| attempt | run | typ | slow | fast | cold |
|---|---|---|---|---|---|
| 1: cascoded buffer26 at 3.1 mA per side, core with 41 ohm damping | `signoff sim signoff/lo_doubler.toml chain --corner typ -j 1`, schematic | code 7, 153 to 155 mV | | | |
| 2: buffer26 at 4.2 mA with a wider cascode and 0.58 ohm load | same, `--corner typ`, `slow` and `cold`, schematic | code 7, 189 to 192 mV | code 7, 95 to 97 mV | | code 7, 230 to 233 mV |
| 3: bias mirrors given their headroom at 1.08 V | same at the four corners, extracted core | code 7, 175 to 178 mV | code 7, 89 to 91 mV | code 7, 275 to 279 mV | code 7, 181 to 182 mV |
| 4: core tank detuned (no damping, 75 fF per output, 1.5 nH) | `signoff run signoff/lo_doubler.toml`, extracted core | code 7, 215 to 219 mV | code 7, 102 to 104 mV | code 4, 294 to 299 mV | code 7, 204 to 205 mV |
| 5: buffer13 emitter bypass, upconverter gates one instance per finger, l26 0.40 nH | `signoff sim signoff/lo_doubler.toml chain --corner CORNER`, extracted core | code 7, 286 to 290 mV, 40.08 mW | code 7, 121 to 122 mV | code 1, 286 to 291 mV | code 7, 247 to 253 mV |
| 6: as 5 with l26 0.42 nH and a VB26 replica of three instances at 1.06 mA | same | code 7, 297 to 301 mV, 39.67 mW | code 7, 134 to 135 mV | code 1, 324 to 329 mV | code 7, 279 to 287 mV |
| 7: as 6 with l26 0.41 nH, for the trim range at the ff_wcs crossing | same | code 7, 296 to 300 mV, 39.67 mW | code 7, 129 to 130 mV | code 1, 309 to 314 mV | code 7, 267 to 274 mV |

The cause is the core's output level. Its switches see about 110 mV of gate swing and 138 mV of signal swing from buffer13 and present about 90 ohm per output, so the core gives 0.2 to 0.3 mA per side, 3.5 to 5 mV at the tank. buffer26 then needs about 36 dB at typ and 37 dB at slow, and gives 32 dB and 28.5 dB at code 7. At slow its transconductance falls with VT as well as with its current (gain at code 7 is 28.5 dB against 35.0 dB at fast), so the trim range of 7 dB cannot cover the spread of about 10 dB between slow and fast. The power at typical is 39.7 mW against 40 mW, so neither buffer13 nor buffer26 can take more current. The block notes of buffer26 and bias, and their failure notes, record the smaller attempts (a Widlar source that rises with temperature, a retuned l26, more buffer13 current).

Attempts 5 and 6 followed the gain line-up study ("Gain line-up study", sections 4 and 5). The emitter bypass of buffer13 raised the core's output by about 3.6 dB at typ and 3.0 dB at slow at no DC current, and a second stage was rejected because it loses at slow and widens the spread. Attempt 5 missed the power at typ by 0.08 mW and cold by 3 mV. Attempt 6 moved l26 to 0.42 nH, where the LO node is nearer resonance at cold (+0.6 dB), and cut the VB26 replica's current, which brought the power back to 39.67 mW. It meets typ, fast and cold. The crossing runs then found the trim range at 5.7 dB with fast transistors and wcs passives (ff_wcs), against the 6 dB of the project's row, and attempt 7 moved l26 to 0.41 nH, which gives 6.6 dB there and costs about 0.4 dB at slow and cold.

Slow stays 5.7 dB short. Against cold, which shares its process, passives and supply, slow loses 6.3 dB, so the temperature does most of it: VT takes the transconductance of buffer13 (twice, through the core's product) and of buffer26, and the rail and replica currents fall by about 7 to 12 % at 85 C and 1.08 V.

A second buffer26 stage was then tried in three forms, recorded in their own notes and in "buffer26 output stage study". With the output base held at a voltage the study deck gave 197 mV at slow and code 7 and 1011 mV at fast and code 0. With the mean current held by an emitter resistor it gave at best 200 mV at slow and 438 mV at fast and code 0. With an emitter sink it gave 197 mV and 193 mV on the study deck, but the built cells, with the core node and the LO node set for the phase sigma, read 83 to 84 mV at slow and 191 to 195 mV at cold in the chain. The one-stage buffer26 of attempt 7 was kept.

Open. Slow needs about 5.6 dB more than attempt 7 gives. A fix needs a bias current that rises with temperature without following the rppd corner, which needs a loop with its stability and start-up shown, or more current at slow than the 40 mW at typical leaves, or a hold of the output stage's mean current that fits the headroom at cold and leaves slow its drive.
