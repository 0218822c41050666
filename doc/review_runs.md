# Design-review runs at typical

## 1 Runs

The runs below check findings R1, R2, R4 and R6 of the LO doubler design review at the typical corner (tt, 1.2 V, 27 C). Every figure comes from the schematic netlists that `make netlists` writes from the xschem leaves, simulated by signoff with the kit's typical models. Each block sits between its real neighbouring cells wherever they set its load or its drive: the pads are driven at -5 dBm per differential port from 50 ohm through the bondwire and pad models, the inductors are the top level's (l13 = 1.38 nH, ltank = 0.62 nH, l26 = 0.42 nH), the LO pins carry the upconverter gates, and the bias cell sets every bias at trim code 4, the code that the chain's trim search picks at typical. VDD is ideal in these benches, whereas the chain feeds it through bondwires and the decap.

The benches and their commands are listed in the following table, with the CPU time of one core. Each was run from the project root after `make netlists`, and ran with no ngspice error and no failed measure.

| finding | bench | command | CPU time |
|---|---|---|---|
| R1 | core_sweep | `signoff sim signoff/lo_doubler.toml core_sweep --corner typ` | 16 min |
| R1 | core_block | `signoff sim signoff/lo_doubler.toml core_block --corner typ` | 1 min |
| R2 | buffer13_block | `signoff sim signoff/lo_doubler.toml buffer13_block --corner typ` | 1 min |
| R4 | buffer26_block | `signoff sim signoff/lo_doubler.toml buffer26_block --corner typ` | 6 min |
| R6 | bias_block | `signoff sim signoff/lo_doubler.toml bias_block --corner typ` | 5 min |

Tones are taken by a DFT over whole 13 GHz periods of the last 2 ns (1 ns at 26 GHz in buffer26_block). As in the chain bench, g is abs(OQ)/abs(OI) of the differential outputs, and dtheta is the phase of OI less that of OQ, less the nearest quadrature.

## 2 R1: I/Q balance against overdrive and drive

The core_sweep bench drives the core from both buffer13 cells and loads it with the real tanks, both buffer26 cells and the upconverter gates. VG comes from a bench source through 5 ohm in place of the bias output, at Vth + Vov, with Vth = 0.535 V taken by linear extrapolation from a 2 um switch replica at 10 mV drain. The EMF of all four sources is scaled by 0.8, 1.0 and 1.2, which moves the gate peak a and the signal peak A together. The figures are listed in the following table, with a and A the worst of the four phases and the output the per-side amplitude of OI.

| Vov (V) | drive | a (mV) | A (mV) | OI (mV) | g | dtheta (deg) | image (dB) | Vov - 50 mV - a - A/2 (mV) |
|---|---|---|---|---|---|---|---|---|
| 0.0 | 0.8 | 177 | 198 | 27.1 | 1.115 | -1.22 | -25.2 | -326 |
| 0.0 | 1.0 | 217 | 243 | 44.2 | 1.124 | -4.04 | -23.3 | -389 |
| 0.0 | 1.2 | 254 | 284 | 63.2 | 1.136 | -7.90 | -20.5 | -446 |
| 0.1 | 0.8 | 162 | 183 | 77.8 | 1.048 | -4.08 | -27.4 | -204 |
| 0.1 | 1.0 | 198 | 223 | 91.9 | 1.057 | -4.57 | -26.3 | -259 |
| 0.1 | 1.2 | 232 | 262 | 101.7 | 1.037 | -4.25 | -27.7 | -314 |
| 0.2 | 0.8 | 147 | 167 | 80.6 | 1.048 | -2.11 | -30.5 | -81 |
| 0.2 | 1.0 | 182 | 206 | 106.0 | 1.068 | -2.22 | -28.4 | -135 |
| 0.2 | 1.2 | 214 | 243 | 136.7 | 1.079 | -1.46 | -27.9 | -185 |
| 0.3 | 0.8 | 135 | 153 | 60.2 | 1.022 | -2.19 | -33.1 | 38 |
| 0.3 | 1.0 | 170 | 192 | 86.9 | 1.032 | -2.22 | -32.1 | -15 |
| 0.3 | 1.2 | 203 | 230 | 115.0 | 1.035 | -1.77 | -32.7 | -67 |
| 0.4 | 0.8 | 119 | 134 | 32.0 | 0.986 | -1.21 | -38.0 | 164 |
| 0.4 | 1.0 | 151 | 170 | 51.7 | 0.992 | -1.81 | -35.7 | 114 |
| 0.4 | 1.2 | 183 | 207 | 74.4 | 0.996 | -2.33 | -33.8 | 63 |

The core_block bench holds the same circuit with VG from the bias cell. It gives the figures at the operating point in the following table.

| figure | value |
|---|---|
| VG | 0.923 V |
| Vov | 0.388 V |
| a, A | 153 mV, 173 mV |
| Vov - 50 mV - a - A/2 | 99 mV |
| g | 0.9968 |
| dtheta | -2.00 deg |
| image at the core outputs | -35.1 dB |
| image at the LO pins | -35.0 dB |

The image meets -32 dB over the whole drive range from Vov = 0.3 V up, and the triode rule holds at every drive only at Vov = 0.4 V. At 0.3 V and nominal drive the switches leave triode by 15 mV and the image is -32.1 dB, so the rule marks the edge closely. Below 0.3 V g moves by 4 to 14 % and the image misses the limit at every drive (-20.5 to -30.5 dB). The bias cell's Vov of 0.388 V sits 88 mV above that edge at typical. The conversion gain peaks near Vov = 0.2 V, so gain and balance pull the overdrive in opposite directions. The dtheta that remains at Vov = 0.4 V grows with the drive (-1.2, -1.8 and -2.3 deg), and from nominal drive up it exceeds the 1.5 deg that the image budget allows. The chain's image at the other corners is the second half of the R1 test and is not part of these runs.

## 3 R2: buffer13 third harmonic with the real core load

The buffer13_block bench drives both buffer13 cells and loads them with the core, its tanks, both buffer26 cells and the upconverter gates. The figures are listed in the following table.

| figure | value | target | met |
|---|---|---|---|
| 39/13 GHz at the core gate nodes, worst of four | 2.52 % | at most 0.3 % | no |
| 39/13 GHz at the core signal nodes, worst of four | 2.58 % | at most 0.3 % | no |
| 39/13 GHz at the collectors, worst of four | 2.52 % | | |
| collector swing | 176 mV peak | 250 to 300 mV | no |
| base swing, worst side | 66.9 mV peak | at most 70 mV | yes |
| VCE minimum | 0.74 V | at least 0.4 V | yes |
| VCE maximum | 1.16 V | at most 1.5 V | yes |
| collector peak to VSS | 1.17 V | at most 1.45 V | yes |
| S11, I and Q | -24.0 dB | at most -10 dB | yes |
| collector zero-phase frequency, differential | 18.5 GHz | 13 GHz | no |
| loaded Q at the collector | 0.67 | at least 3 | no |

The fix of R2 (a collector tuned at 13 GHz with a loaded Q of 3 or more) is not achieved behind the real core. Its ports load each collector with about 133 ohm, and most of the 39 GHz is the core's own port current. Two variants of the deck were run directly in ngspice to show this. With each core port replaced by a linear load of the same size the collector carried 0.24 %, and with the output tanks shorted it still carried 2.7 %. The image at the operating point is nonetheless -35.1 dB (section 2), so the 39 GHz that the core makes does not cost the 4·HD3 of gain error that the finding assumed. The failure note "buffer13: collector not tuned at 13 GHz behind the real core" keeps this open. The review asks for the same run at fast and cold, which has not been made.

## 4 R4: buffer26 trim

The buffer26_block bench drives both buffer26 cells from a stand-in of the core output: a 26 GHz source behind 133 ohm on each node (the core's four switches of about 530 ohm), 25 fF of cparasitic, and the real 0.62 nH tank. Its EMF of 32.4 mV gives 55 mV at the tank node at code 4, the level that core_block measures there. The bias cell gives VBS and VBD from TRIM, and each code is a 3 ns run. The figures are listed in the following table, with the LO amplitude the mean of the four pins and VCE the worst of the signal and dump transistors of both buffers.

| code | LO (mV) | step (dB) | X26 (V) | VCE min (V) | VCE max (V) | VDD - VBS (V) | VDD - VBD (V) |
|---|---|---|---|---|---|---|---|
| 0 | 134.7 | | 0.247 | 0.80 | 1.09 | 0.406 | 0.360 |
| 1 | 179.0 | 2.47 | 0.247 | 0.76 | 1.13 | 0.396 | 0.366 |
| 2 | 219.3 | 1.77 | 0.246 | 0.72 | 1.17 | 0.387 | 0.373 |
| 3 | 254.9 | 1.30 | 0.245 | 0.68 | 1.21 | 0.379 | 0.380 |
| 4 | 283.3 | 0.92 | 0.243 | 0.65 | 1.24 | 0.373 | 0.387 |
| 5 | 308.5 | 0.74 | 0.240 | 0.63 | 1.26 | 0.366 | 0.396 |
| 6 | 329.0 | 0.56 | 0.237 | 0.61 | 1.29 | 0.361 | 0.406 |
| 7 | 345.9 | 0.44 | 0.233 | 0.59 | 1.31 | 0.355 | 0.420 |

The results are summed up against the review's targets in the following table.

| figure | value | target | met |
|---|---|---|---|
| range, code 0 to 7 | 8.2 dB | at least 6 dB | yes |
| monotonic | yes | yes | yes |
| largest step | 2.47 dB (code 0 to 1) | at most 1.5 dB | no |
| X26 over the codes | 0.233 to 0.247 V | 0.22 to 0.30 V | yes |
| VCE over the codes | 0.59 to 1.31 V | 0.4 to 1.45 V | yes |
| headroom of the VBS and VBD sources | at least 0.355 V | at least 0.1 V | yes |
| conductance of the tank node without the core, 26 GHz | -3.0 mS per side | positive | no |
| buffer26 input at 26 GHz | -4.3 mS and 95 fF per side | positive, under a fifth of the node | no |

The current steering holds X26 within 14 mV over the codes, as R4 intended. The first two steps are too coarse because the signal current moves from 3 to 4 units of 12 (the failure note "buffer26: first trim steps of 2.5 and 1.8 dB"). The small-signal run of the same bench finds the tank node regenerative without the core, because buffer26's input conductance is negative at 26 GHz (the failure note "buffer26: the core tank node is regenerative without the core"). The review asks for this run at fast, cold and the passives crossing, which have not been made.

## 5 R6: bias levels and wake-up

The bias_block bench feeds the bias cell from its own supply source, so its current reads alone, and loads it with both buffer13 cells (driven from t = 0), the core with its tanks, and both buffer26 cells. EN and TRIM come from kit buffers (sg13g2_buf_1), and EN rises at 2 ns with 30 ps edges. IREF is on from t = 0. A node's wake time is the last time at which its running mean over one 13 GHz period is more than 1 % from its mean over the last 2 ns of the 20 ns run, counted from EN at half VDD on the cell's pin. The figures are listed in the following table.

| figure | value | target | met |
|---|---|---|---|
| VB13, VG, VBS, VBD | 0.893, 0.924, 0.828, 0.813 V | | |
| IDD of the bias cell, EN high | 1.90 mA | 1.5 mA in the power budget | no |
| IDD of the four buffers, EN high | 21.8 mA | | |
| wake VB13 | 4.0 ns | 10 ns for the whole IP | yes |
| wake VG | 6.7 ns | 10 ns for the whole IP | yes |
| wake VBS | 3.8 ns | 10 ns for the whole IP | yes |
| wake VBD | 3.5 ns | 10 ns for the whole IP | yes |
| wake of the mirror rail vp | 5.6 ns | | |
| dip of vp at wake-up | 70 mV | | |
| peak of VG during wake-up | 0.962 V | | |
| v(IREF) from t = 0, EN low then high | 0.404 to 0.407 V | within 0 and 1.2 V | yes |
| IDD of the bias cell, 85 C, IREF off, EN low | 0.107 uA | | |
| IDD of the bias cell and four buffers, the same | 0.107 uA | at most 2 uA | yes |

The reference diode keeps v(IREF) at 0.407 V while EN is low, so the reference needs no rebuilding at wake-up. Every bias node settles inside the 10 ns of the wake-up row but none inside the 1.5 ns that the LO doubler architecture (section 5) budgets for the bias nodes. The mirror rail is not rebuilt but it is kicked: it dips by 70 mV when the output switches close and recovers in 5.6 ns, and VG overshoots by 4 % and settles last (the failure note "bias: the mirror rail dips at wake-up"). The ripple of the drive on the bias nodes is under 0.05 %. The power-down figures come from a second transient of the same deck at 85 C with the typical models, and the powerdown bench covers the row at every corner.

In the whole chain (chain bench, `signoff sim signoff/lo_doubler.toml chain --corner typ`, then `--corner slow,fast,cold`), with IREF on from t = 0 and EN rising at 2 ns, v(IREF) stays between 0.404 and 0.407 V at typical, 0.437 and 0.439 V at slow, 0.375 and 0.379 V at fast and 0.465 and 0.467 V at cold, within the rails at every corner. The chain wakes in 6.2 ns at typical, 8.3 ns at slow, 4.5 ns at fast and 8.4 ns at cold.

## 6 Runs not made on the first cut

Sections 2 to 5 were run on the first cut, before buffer26, the bias cell, buffer13 and the core were reworked, and are kept as its record. The runs that the first cut did not make (R2 at fast and cold, R4 at fast, cold and the passives crossing) were made on the reworked blocks and are recorded in the block notes (buffer13, section on the corners; buffer26, sections on the trim) and in the sections below.

## 7 Phase sigma under mismatch

The runs in this section trace the I/Q phase sigma of the mismatch bench (findings R5, R11, R12 and R13) at typical, on the schematic netlists, with the cascoded buffer26 and the reworked core and buffer13. The starting point is `signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 4 -j 2`, which gave 0.99 deg over samples 1 to 4 (seeds 1 to 4), twice the specification's 0.5 deg.

### 7.1 Method

Every variant is the deck that signoff wrote for sample k (`.option seed=k`), copied with its cell netlist into a run folder, edited as stated, and run by `ngspice -b run.sp` in that folder. The figure is then taken by the project's own post-processing (`PYTHONPATH=src python3 -m lodoubler.mismatch`), as the bench does. A variant with seed k therefore draws the same numbers for every instance as sample k of the bench, and the variants compare sample by sample. Each run takes 80 to 110 s of one core.

Mismatch is turned off per instance with `mm_ok=0`. In the kit's mismatch cards a switched-off instance takes no random draw at all, which shifts the draws of every later instance, so the runs use a copy of the kit's mismatch cards in which every draw is taken and multiplied by zero where `mm_ok=0`. With every instance on, that copy gave -2.01628 deg for seed 1, the same figure as signoff's sample 1. The nominal run (every draw off) gave -0.623 deg. In the runs of the new tank (section 7.5) each removed damping resistor stays in the copy on a node of its own, and the four new capacitors take no draw, so those runs keep the same draws too.

### 7.2 Sigma by block

The phase error with mismatch on in one block at a time is listed in the following table, in deg. The upconverter gates are the two sg13_lv nMOS per LO pin of the bench's load (`lo_load`), with the kit buffers that drive EN and TRIM.

| mismatch on in | seed 1 | seed 2 | seed 3 | seed 4 | sigma |
|---|---|---|---|---|---|
| every instance (signoff run) | -2.016 | -1.095 | -1.163 | +0.367 | 0.99 |
| buffer13 | -0.629 | -0.621 | -0.625 | -0.673 | 0.02 |
| doubler_core | -0.659 | -0.560 | -0.721 | -0.438 | 0.12 |
| buffer26 | -1.439 | +0.298 | -1.193 | -0.993 | 0.78 |
| bias | -0.517 | -0.591 | -0.622 | -0.698 | 0.08 |
| upconverter gates | -1.249 | -2.113 | -0.518 | +0.728 | 1.20 |
| every instance but the upconverter gates | -1.390 | +0.412 | -1.269 | -0.968 | 0.83 |

The deviations from the nominal run add up: for each seed the sum of the five blocks' deviations is within 0.06 deg of the deviation with every instance on. buffer26 and the upconverter gates carry almost all of it, and they happened to cancel in seeds 2 and 4.

### 7.3 Sigma by device family

The phase error with mismatch on in one device family at a time, over the whole chain and its load, is listed in the following table, in deg.

| mismatch on in | seed 1 | seed 2 | seed 3 | seed 4 | sigma |
|---|---|---|---|---|---|
| npn13G2 | -1.284 | +0.386 | -1.229 | -1.204 | 0.81 |
| sg13_lv_nmos and sg13_lv_pmos | -1.371 | -2.073 | -0.558 | +0.984 | 1.31 |
| rppd | -0.626 | -0.636 | -0.629 | -0.637 | 0.005 |
| cap_cmim | -0.621 | -0.623 | -0.625 | -0.628 | 0.003 |

The HBT share follows buffer26 sample by sample, and the MOS share follows the upconverter gates, which leave about 0.16 deg to the switches, cascodes and bias devices. The resistors and capacitors add less than 0.01 deg.

### 7.4 Sensitivities

The sensitivities in the following table come from single nominal runs of the same deck (every draw off), against the nominal -0.623 deg (+0.087 deg with the new tank). The capacitors are cparasitic of 2 fF added in a copy of the top level, and the area run gives QP1 of the I buffer26 an Nx of 1.1, which scales its saturation current and capacitances as the kit's area factor does.

| change | phase_error_deg | shift | per fF |
|---|---|---|---|
| 2 fF on COIP (core tank, one side) | -0.819 | -0.195 deg | 0.098 deg |
| 2 fF on LO_IP (LO node, one pin) | -5.671 | -5.05 deg | 2.52 deg |
| QP1 of the I buffer26 at area 1.1 (R12) | -0.679 | -0.056 deg | |
| the same with the new core tank (section 7.5) | +0.089 | +0.002 deg | |

The R12 run moves phase_error_deg by 0.056 deg with the first tank and by 0.002 deg with the new one, within the 0.1 deg that the review asks for. The LO node is 26 times as sensitive as the core tank, so the 1.5 % gate-length draw of the upconverter gates (about 0.24 fF per pin) outweighs the HBTs' 10 % area draw.

The area draw of buffer26 acts through its input admittance. The 12 HBT instances of a side share one base voltage, so their admittance scales with the sum of their areas. A small-signal run at the chain's operating point gave buffer26's input 8.86 + j18.38 mS at 26 GHz, and 1.1 on QP1 changed it by 0.080 + j0.161 mS, 0.88 % along the same 64 deg angle. The core tank was 20.7 ohm at -9.6 deg per side, so most of that change turned into phase.

### 7.5 Fix in the core tank

The output damping resistors of the core were removed and a 75 fF cap_cmim was placed from each core output to VSS, with ltank raised from 0.70 to 1.5 nH. The tank is then 24.7 to 27.0 ohm per side at a capacitive angle of 47 to 56 deg over the four corners (core_block bench, block note "doubler_core", section 5), close to the angle at which a change along buffer26's input admittance moves only the amplitude. In the small-signal run, 1.1 on QP1 moves the LO phase by -0.001 deg and 1 fF on one tank side by 0.075 deg. The LO amplitude at code 4 rose from 123 to 159 mV in the nominal run.

buffer13 was checked at the four corners with a copy of its block bench, run directly in ngspice, in which the bias cell has its present ports, ltank is 1.5 nH and each tank carries buffer26 and the upconverter gates. S11 was -24.4, -22.0, -25.4 and -21.9 dB at typ, slow, fast and cold, and the collector swing 146, 143, 142 and 128 mV, as the block note "buffer13: 13 GHz input buffer" (section 4) gives them.

The same seeds with the new tank are listed in the following table, in deg. The nominal run of the new tank gave +0.087 deg.

| variant | seed 1 | seed 2 | seed 3 | seed 4 | sigma |
|---|---|---|---|---|---|
| first tank, every instance | -2.016 | -1.095 | -1.163 | +0.367 | 0.99 |
| new tank, every instance | -0.477 | -1.324 | +0.216 | +1.452 | 1.17 |
| first tank, every instance but the upconverter gates | -1.390 | +0.412 | -1.269 | -0.968 | 0.83 |
| new tank, every instance but the upconverter gates | +0.132 | +0.153 | +0.102 | +0.147 | 0.02 |

With the upconverter gates' draws off, the new tank takes the sigma from 0.83 to 0.02 deg on the same draws. With them on, the deviations of the new tank from its nominal run (-0.56, -1.41, +0.13 and +1.37 deg) equal those of the upconverter gates alone within 0.08 deg, so the row now rests on the LO node (the failure note "chain: phase sigma of 1.17 deg from the upconverter gates on the LO node").

### 7.6 Runs not made

The chain bench was run once with the new tank (`signoff sim signoff/lo_doubler.toml chain --corner typ -j 1`). Its figures are listed in the following table against the run of the same command on the blocks as merged before this change.

| figure | first tank | new tank |
|---|---|---|
| trim code | 7 | 7 |
| LO amplitude, four pins | 152.9 to 155.4 mV | 202.8 to 205.5 mV |
| image | -40.1 dB | -43.6 dB |
| phase error | -0.63 deg | +0.04 deg |
| S11 | -24.4 dB | -24.4 dB |
| wake-up | 7.04 ns | 7.04 ns |
| wake overshoot | 3.3 % | 1.7 % |
| power | 33.2 mW | 33.3 mW |
| VCE, lowest and highest | 0.425 and 1.210 V | 0.420 and 1.209 V |
| 13 GHz feedthrough, worst pin | -92.9 dBc | -93.1 dBc |

The amplitude still misses 250 mV at code 7, now by 1.8 dB rather than 4.3 dB.

The 30-sample row was not run, because no variant with every instance's mismatch on came under 0.5 deg in the four-sample runs. The chain was not run at the other corners with the new tank. The core sweep, the buffer13 block bench and the bias bench hold their own tank values (0.70 and 0.62 nH) and have not been run again with the new core. The buffer13 block bench also still connects the bias cell by its former ports.

## 8 Falling enable on the first cut

The chain bench was changed to let EN fall at 20 ns with the inputs still driven, and to take the highest VCE over the whole run. It was then run on the first cut (commit 7436915, schematic) with `signoff sim signoff/lo_doubler.toml chain --corner typ -j 1` and `--corner fast`. The figures are listed in the following table against the first cut's rising-edge-only run.

| corner | highest VCE, EN rising only (V) | highest VCE, EN rising and falling (V) | wake overshoot (%) | CPU time |
|---|---|---|---|---|
| typ | 1.31 | 1.334 | 45.6 | 8.3 min |
| fast | 1.40 | 1.497 | 43.1 | 8.4 min |

The falling edge took the first cut to within 3 mV of the 1.5 V limit at fast, which the second review of the plan had predicted. The cascoded buffer26 keeps the LO swing off every HBT, and the chain at every corner now reads its highest VCE over both edges.

## 9 Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, on the schematic leaves with the extracted core, with `make crossings` (`signoff sim benches/crossings.toml core_block buffer13_block buffer26_trim bias_block powerdown --corner fast_hot_low,ff_wcs,ss_bcs`, 37 CPU-minutes, at commit 501e6cb). The crossings are fast_hot_low (ff, bcs passives and HBT, 1.08 V, 85 C), ff_wcs (ff transistors with wcs passives and HBT, 1.2 V, 27 C) and ss_bcs (ss transistors with bcs passives and HBT, 1.2 V, 27 C). The slow and cold crossing is the cold corner of every CI run. The figures are listed in the following table.

| figure | fast_hot_low | ff_wcs | ss_bcs | limit or target |
|---|---|---|---|---|
| core image at its outputs, code 4 (dB) | -38.9 | -40.6 | -48.7 | at most -32 |
| core dtheta (deg) | 0.28 | 0.28 | -0.01 | |
| core output per side (mV) | 5.1 to 5.3 | 4.7 to 4.8 | 6.4 to 6.5 | |
| triode margin (mV) | 177 | 175 | 147 | at least 0 |
| S11 (dB) | -25.0 | -22.0 | -25.2 | at most -10 |
| buffer13 VCE, lowest and highest (V) | 0.68, 1.04 | 0.78, 1.11 | 0.79, 1.16 | 0.4 to 1.5 |
| 39 GHz at the core's gate and signal ports (%) | 0.11, 0.11 | 0.08, 0.10 | 0.12, 0.15 | |
| buffer26 trim range (dB) | 7.94 | 6.13 | 7.69 | at least 6 |
| buffer26 largest and smallest step (dB) | 1.20, 0.84 | 1.27, 0.52 | 1.42, 0.67 | at most 1.5, above 0 |
| buffer26 input conductance (mS) | 7.02 | 8.29 | 6.85 | above 0 |
| LO wake-up in bias_block (ns) | 5.2 | 6.5 | 5.7 | at most 10 |
| power-down current at 85 C (uA) | 1.33 | 1.43 | 0.10 | at most 2 |

No block stopped working at a crossing, and every row that these benches carry was met. The trim range at ff_wcs (6.13 dB) has the least margin.

## 10 Self-heating off

The chain was run once at typical with the self-heating of every npn13G2 turned off (instance parameter selft=0 added to each npn13G2 line of the buffer13, buffer26 and bias netlists in a copy of the project at commit 501e6cb, then `signoff sim signoff/lo_doubler.toml chain --corner typ -j 1`, 13 CPU-minutes, extracted core). The figures are listed in the following table against the same commit's run with self-heating on, from `signoff run signoff/lo_doubler.toml`.

| figure | self-heating on | self-heating off |
|---|---|---|
| trim code | 7 | 7 |
| amplitude (mV) | 215.4 to 218.7 | 215.3 to 218.5 |
| wake-up (ns) | 6.12 | 6.12 |
| wake overshoot (%) | 3.46 | 2.76 |
| image (dB) | -44.28 | -44.19 |
| power (mW) | 39.70 | 39.33 |

The thermal part of the wake-up at typical is under one step of the wake measurement (one 26 GHz period), because the replicas run at the buffers' current density and heat with them. It adds 0.7 % of overshoot and 0.4 mW. The run was not repeated at slow or cold.

## 11 Short mismatch deck

The mismatch bench runs 2 ns at code 4 with EN high from the operating point and reads the phase error over the last 1 ns (13 periods of 13 GHz). The slowest tank settles in about 0.1 ns, and the slower bias drifts move I and Q together, so 1 ns of settling is kept ahead of the window. The former deck ran 6 ns and read its last 2 ns.

Both decks were run on the same four samples at typ (seeds 1 to 4), with the extracted core and the schematic leaves. The 6 ns deck was run at commit 88c6893 and the 2 ns deck on the change that shortened it, each with `signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 4`. The phase errors and the CPU time of each run are listed in the following table.

| sample | 6 ns deck (deg) | 2 ns deck (deg) | difference (deg) | CPU time, 6 ns deck (s) | CPU time, 2 ns deck (s) |
|---|---|---|---|---|---|
| 1 | -0.2641 | -0.2761 | -0.0120 | 83.6 | 28.4 |
| 2 | -1.8037 | -1.8150 | -0.0112 | 74.9 | 27.6 |
| 3 | 0.5737 | 0.5636 | -0.0100 | 84.2 | 28.2 |
| 4 | 1.2663 | 1.2583 | -0.0080 | 91.5 | 28.3 |

The largest difference is 0.012 deg, within the 0.02 deg allowed, so a deck with 1.5 ns of settling was not run. The sigma of the four samples is 1.322 deg on the 6 ns deck and 1.323 deg on the 2 ns deck. The short deck reads LO_IP 0.8 to 1.0 % higher (162.2 against 160.6 mV for sample 1), because the amplitude still drifts by about 1 % after 2 ns. No row reads that figure.

## 12 Phase sigma of the emitter-bypass line-up

The chain with the buffer13 emitter bypass, the upconverter gates one instance per finger and l26 = 0.42 nH was run on the short mismatch deck at typ, with the extracted core and the schematic leaves, on the cells of commit d668cb5, for 200 samples (`make mismatch200`, seeds 1 to 200) and for 30 (`signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 30`). The figures are listed in the following table.

| run | samples | phase error range (deg) | sigma (deg) | LO_IP at code 4, range (mV) | image under mismatch, range (dB) |
|---|---|---|---|---|---|
| 30 samples | 30 | -1.14 to +1.51 | 0.641 | 198.9 to 270.4 | -52.1 to -37.0 |
| make mismatch200 | 200 | -1.33 to +1.65 | 0.586 | 192.0 to 275.4 | -65.3 to -35.9 |

The 200-sample sigma of 0.586 deg is the better estimate of the true figure, and it misses the 0.5 deg limit as the 30-sample row does. The make target exits with an error because the row is missed, which is the expected outcome while the row is pending. The one-block shares were not rerun with the new load, and no run was made with one buffer26 HBT instance at area 1.1 on this line-up. The core node and buffer26 are unchanged, so the former figures (0.002 deg for one instance at area 1.1, section 7) are expected to hold, but that was not checked.

## 13 Crossings of the emitter-bypass line-up

The crossings of section 9 were run again with the buffer13 emitter bypass, the three-instance VB26 replica, the per-finger upconverter gates and l26 = 0.42 nH, with `make crossings` on the cells of commit d668cb5. buffer26_trim missed the project's trim range row at ff_wcs with 5.71 dB, and l26 was moved to 0.41 nH. buffer26_trim was then run again at the three crossings with 0.41 nH (`signoff sim` of a copy of the bench with that inductor, which is the bench as committed since). The core_block bench holds its own l26 of 0.47 nH and bias_block its own 0.70 nH tank, so their figures do not follow the top level's inductors. The figures are listed in the following table.

| figure | fast_hot_low | ff_wcs | ss_bcs | limit or target |
|---|---|---|---|---|
| core image at its outputs, code 4 (dB) | -46.7 | -53.3 | -41.6 | at most -32 |
| core phase error (deg) | 0.28 | 0.25 | -0.13 | |
| core gain error (%) | -0.78 | -0.03 | 1.66 | |
| core output per side (mV) | 7.8 to 8.0 | 7.2 to 7.4 | 10.0 to 10.3 | |
| triode margin (mV) | 139 | 138 | 103 | at least 0 |
| S11 (dB) | -24.8 | -21.7 | -24.9 | at most -10 |
| buffer13 VCE, lowest and highest (V) | 0.65, 1.06 | 0.76, 1.12 | 0.75, 1.18 | 0.4 to 1.5 |
| 39 GHz at the core's gate and signal ports (%) | 0.18, 0.17 | 0.17, 0.17 | 0.21, 0.21 | 0.3 |
| buffer26 trim range, l26 0.42 nH (dB) | 6.28 | 5.71 | 7.36 | at least 6 |
| buffer26 trim range, l26 0.41 nH (dB) | 7.08 | 6.58 | 7.99 | at least 6 |
| buffer26 largest and smallest step, l26 0.41 nH (dB) | 1.31, 0.70 | 1.25, 0.60 | 1.42, 0.87 | at most 1.5, above 0 |
| buffer26 input conductance, l26 0.41 nH (mS) | 6.93 | 8.17 | 6.80 | above 0 |
| LO wake-up in bias_block (ns) | 5.6 | 7.0 | 6.1 | at most 10 |
| power-down current at 85 C (uA) | 1.33 | 1.43 | 0.10 | at most 2 |

With 0.41 nH no block stops working at a crossing and every row that these benches carry is met. The trim range at ff_wcs keeps the least margin, 0.58 dB. The whole chain was not run at the crossings.
