====================================
LO doubler design review
====================================

1 Findings
==========

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below gives the failing case they worked through, its severity, the fix as it is now built, and the test or run that covers it. Figures come from the schematic. Where a run has not been made yet, the stage that will make it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A third harmonic or a switch that turns off makes g = (a1 - a3)/(a1 + a3); hard switching gives g = 2, and switches biased at threshold give about -25 dB image.
     - blocks image
     - The switches run in triode over the whole cycle. VG comes from an sg13_lv replica (2.5 um, 0.5 mA), about 0.918 V at typical, an overdrive near 0.38 V. The gate and signal peaks are about 150 mV and 170 mV, so a + A/2 is about 235 mV against 330 mV.
     - Chain image_db at every corner: -35.0 dB at typ, unmet at slow (-28.7 dB) and cold (-31.0 dB). The core sweep of Vov and drive is the bench core_sweep, recorded in the review runs note.
   * - R2
     - With 124 mV at a lightly degenerated base, 4·HD3 at the core ports makes g 3 to 5 % off.
     - risks image
     - The pad is stepped down by a shunt match and a capacitive divider to about 67 mV at the base, with a 16 ohm emitter resistor. The collector inductor was tuned with a light stand-in, and behind the real core the collector has its zero phase at 18.5 GHz with a loaded Q of 0.67, so the tuned load does not filter the drive.
     - Bench buffer13_block with the real core load at typ: 2.5 % of 39 GHz at the gate and 2.6 % at the signal ports against 0.3 %, mostly the core's own port current (0.24 % with a linear load in its place). The image is still -35.1 dB at typ. Fast and cold have not been run. Open, in the failure notes.
   * - R3
     - A one-period DFT at 26 GHz takes in 13 GHz feedthrough, and single-ended phase passes offsetting I and Q errors.
     - blocks wake
     - wake_ns uses the differential outputs over one 13 GHz period stepped by one 26 GHz period, from the window centre, and compares amplitude and I/Q phase with the last 2 ns.
     - pytest known answers: 2 deg I/Q step at 6 ns, 1.2 dB step at 4 ns, -25 dBc of 13 GHz at four phases.
   * - R4
     - A current trim of a degenerated stage gives 1.7 to 2.6 dB and moves the load's DC drop beyond the headroom window.
     - risks amplitude, vce_max
     - The bias cell steers 24 units of 31.25 uA between the signal and dump replicas, so buffer26's total current and X26 stay fixed. Behind the real tank the range is 8.2 dB and monotonic, but the first steps are 2.47 and 1.77 dB against 1.5 dB.
     - Bench buffer26_block over codes 0 to 7 at typ, recorded in the review runs note. Fast, cold and the passives crossing have not been run. Chain amplitude after the trim search at every corner: 280 to 301 mV.
   * - R5
     - The kit gives each npn13G2 instance a 10 % sigma area factor, which detunes the tuned nodes after the core by several degrees.
     - blocks phase_sigma
     - Every buffer26 signal and dump transistor is eight Nx = 1 instances. The core's output padding was removed at integration for gain, so buffer26 is most of the tank node's capacitance, against the plan.
     - Mismatch bench on the first cut: 9.2 deg sigma over 30 samples at typ, with 12.0 deg from the buffer26 HBTs alone. On the reworked chain: 1.38 deg over 30 samples, with 0.02 deg from buffer26 and 1.2 deg from the upconverter gates on the LO node (second round, R11 and R13). Open, in the pending list.
   * - R6
     - The reference rail and the bias nodes must be rebuilt at each wake-up, and IREF has no path with EN low.
     - blocks wake, risks powerdown
     - The reference diode and the first PMOS rail are never switched. EN cuts each output with a series PMOS switch and clamps every bias node to VSS. The buffer13 input capacitors were cut to 0.6 pF so VB13 recharges fast.
     - Chain wake_ns: 6.2 ns at typ, 8.4 ns at cold, with IREF on from t = 0 and v(IREF) between 0.40 and 0.41 V at typ. Powerdown bench: 0.107 uA at typ and 85 C.
   * - R7
     - HBT self-heating (5.2 ns thermal time constant) creeps the current by 7 to 11 % after wake-up.
     - risks wake
     - The replicas run at the buffers' current density, and the model's self-heating is kept on.
     - Chain wake_ns at cold and slow (8.4 and 8.3 ns). The rerun with self-heating off, to separate the thermal part, has not been made; it belongs to the corner stage.
   * - R8
     - buffer13 saturates at the trough at cold.
     - risks amplitude
     - buffer13 swings about 175 mV at its collector with a 0.2 V load drop.
     - Chain vce_min_v: 0.63 V at typ, 0.54 V at cold, 0.71 V at fast.
   * - R9
     - The plan's product formula had the wrong sign, which would reverse the output sequence, and its LO DC range contradicted the X26 window.
     - minor
     - The I·I and Q·Q outputs are crossed so that OI = II - QQ = cos 2wt, and OQ = IQ + QI lags it by 90 deg.
     - function_typ in CI: sequence error 2.0 deg at typ. lo_dc_v: 0.94 V at typ, 0.83 V at cold, 1.03 V at fast.
   * - R10
     - The CI CPU budget did not add up.
     - minor
     - Trim search of three 4 ns runs and one 20 ns final run.
     - Each chain run logs its CPU time in its command log. One chain corner takes about 6.5 minutes of one core at typ, against the 4 minutes planned.

2 Second round
==============

The first cut met every chain row at typical, but its phase sigma was 9.2 deg and its image missed at slow and cold. The changed plan was reviewed again by a reviewer who had no part in it, and a second reading of the plan added two cases. The findings are listed below in the same form. Figures come from the schematic unless the extracted core is named, and each names the bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R11
     - buffer26's negative input conductance lifted the core tank's loaded Q to 13.4, and its bypassed load resistor left the LO node at the inductor's Q of 15, so 1 fF on a tank moved dtheta by 2 deg.
     - blocks phase_sigma
     - The core tank is detuned to a capacitive angle of 47 to 56 deg (1.5 nH, a 75 fF cap_cmim on each output, no damping resistor), where a change in buffer26's input admittance moves mostly the amplitude. buffer26's input conductance is positive, and its load resistor is not bypassed.
     - Mismatch runs with one block at a time (design-review runs note, section 7): buffer26's share fell from 0.78 to 0.02 deg. Row input_conductance of buffer26_trim at every corner. The phase_sigma row reads 1.38 deg over 30 samples, open in the pending list, because the upconverter gates on the LO node give 1.2 deg.
   * - R12
     - The random part of a CE stage's base-collector capacitance lets the LO swing move the core tank by about 7 deg, whatever the tank's Q.
     - blocks phase_sigma
     - buffer26 is an npn13G2 transconductor under an sg13_lv cascode with its gates at VDD, so no HBT sits on the LO node.
     - One buffer26 HBT instance at area 1.1 moved phase_error_deg by -0.056 deg with the damped tank and by +0.002 deg with the detuned one, against 0.1 deg (design-review runs note, section 7).
   * - R13
     - The LO node is about five times as sensitive to capacitance as the core tank, and HBT capacitance on it gives about 1.4 deg.
     - risks phase_sigma
     - The LO node carries only MOS drains, the upconverter gates and wiring.
     - The sensitivity runs (design-review runs note, section 7): 2.52 deg per fF at the LO node against 0.098 deg per fF at the core tank. The LO node's own MOS load, the upconverter gates, dominates the phase sigma.
   * - R14
     - The core behaves as a 0.25 mA source per side, so a low-Q tank gives only about 13 mV.
     - risks amplitude
     - The core gives 0.2 to 0.3 mA per side, about 3.5 to 5 mV at its tank in the chain. buffer26 runs at 4.2 mA per side with its gain at code 7 between 28.5 dB (slow) and 35 dB (fast).
     - Chain amplitude after the trim search at every corner: met at fast (294 to 299 mV at code 4), unmet at typ (215 to 219 mV), slow (102 to 104 mV) and cold (204 to 205 mV) at code 7. Open, in the pending list, with the failure note on the chain amplitude.
   * - R15
     - An emitter drop of 4 VT leaves the buffer26 bias no headroom at cold.
     - risks amplitude, wake
     - buffer26's emitters go straight to VSS, because each Nx = 1 instance holds 28.5 ohm of emitter resistance inside the kit's model.
     - buffer26_trim and buffer26_block at cold (HBT VCE), chain amplitude and vce_min_v at cold.
   * - R16
     - The load drop plus the LO swing let VCE reach 1.50 V at fast.
     - risks vce_max
     - The cascode holds the HBT collector at VDD less a Vgs, and the LO swing stays on the MOS.
     - Chain vce_max_v over the whole run, falling EN edge included, at every corner.
   * - R17
     - The core's own I/Q phase error grew from -2.0 deg at typical to -3.3 deg at slow.
     - blocks image
     - 0.25 um switches, buffer13 collectors with a low 39 GHz impedance, and sin quads 5 % narrower than the cos quads, a fixed asymmetry that is not a trim.
     - core_block at the four corners: dtheta -0.60 to -1.03 deg, image -37.6 to -44.3 dB. core_image on the extracted core: -41.8 to -46.5 dB.
   * - R18
     - The LO overshot to 405 mV at 7 ns at typical, and no run let EN fall.
     - risks vce_max
     - The bias cell holds buffer26's segment gates low for about 2.9 ns after EN, so the core and its bias lead. The chain's final run lets EN fall at 20 ns with the inputs still driven.
     - Chain wake_overshoot_pct and vce_max_v at every corner; test_final_figures_take_the_burst_and_the_fall.
   * - R19
     - A 1 fF routing difference between the I and Q output nets is about 1 deg of systematic error.
     - risks image, phase_sigma
     - The core's output, gate and signal nets are drawn as mirror images, with VSS shields.
     - Rows core_output_balance and core_drive_balance of the drawn core: 0.025 fF between outputs, 0.165 fF between gate nets.
   * - S1
     - EN falls after every burst. At fast the interrupted supply current lifts the rail while buffer26 still swings, and the chain never let EN fall.
     - risks vce_max
     - Held. The first cut's chain with a falling edge at 20 ns read 1.497 V at fast against 1.40 V with the rising edge only. The cascode keeps the LO swing off every HBT.
     - Chain vce_max_v at every corner over the whole run.
   * - S2
     - buffer13's 80 ohm resistor in series with each collector inductor damps the 13 GHz tank, so a Q of 3 is out of reach and the third harmonic reaches the core.
     - risks image
     - Held. The load resistors are bypassed by one 0.6 pF cap_cmim from LDP to LDN, at the pair's differential virtual ground, so they keep the DC drop and leave the tank. The collectors carry a low 39 GHz impedance.
     - buffer13_block at the four corners: 0.12 to 0.39 % of 39 GHz at the core's ports.
   * - R20
     - The core is a linear multiplier of about a·A/(2·Vov), 5.3 to 7.9 mV at its angle-rule node, and one buffer26 stage of 4.2 mA per side gave 102 mV at slow and code 7 at 39.7 mW.
     - blocks amplitude
     - The gain line-up study ("Gain line-up study", sections 4 and 5) compared the plan's driver and output stage with one stage. The driver loses at slow and spreads the gain from slow to fast beyond the trim, so one stage is kept. The core's output is raised instead by an AC emitter bypass in buffer13 (11 ohm and 4.1 pF across the emitters), +3.6 dB at typ and +3.0 dB at slow at the core.
     - Chain amplitude at every corner: 296 to 300 mV at typ, 267 to 274 mV at cold and 309 to 314 mV at fast (code 1); slow misses at 129 mV (code 7). The lineup and ce_transfer benches.
   * - R21
     - The upconverter gates on a 500 ohm LO node give 2.5 deg per fF on one pin; as two ten-finger instances per pin they gave 1.20 deg of phase sigma.
     - blocks phase_sigma
     - The gates are modelled one instance per finger (ten one-finger sg13_lv per gate). l26 is 0.41 nH, which puts the node near resonance at code 4, because the plan's R·cos²(theta) of 230 ohm costs 2.4 dB at typ and 3.3 dB at cold, which the amplitude cannot spare. The one-instance load stays as a recorded run ("LO node and upconverter load", section 2).
     - Mismatch at typ, 30 samples: 0.61 deg against 0.5 deg, unmet and pending (0.586 deg over 200 samples with l26 = 0.42 nH). The lo_node bench (phase per fF and the load's own share).
   * - R22
     - The output stage does not compress at 1.5 VT, because the card's 28.5 ohm of emitter resistance per instance degenerates it.
     - blocks amplitude at slow
     - Confirmed: eight instances stay linear to about 40 mV of base drive, and their 26 GHz current per mA falls by 2.0 dB from typ to slow. The line-up is sized from the chain, not from compression.
     - The ce_transfer bench at typ and slow ("Gain line-up study", section 3).
   * - R23
     - The plan's power sum rested on cuts to buffer13 and the bias that no change made.
     - blocks power
     - The budget starts from the landed currents. The emitter bypass adds about 0.3 mA under drive, and the VB26 replica drops from four instances at 1.41 mA to three at 1.06 mA, at the same current per instance.
     - Chain power_mw at typ: 39.67 mW. The wake at cold, which the replica's current charges, is 9.65 ns.
   * - R24
     - At 3 mA on two Nx=1 instances the output stage saturates on its current peaks at cold.
     - risks amplitude at cold
     - Not built: buffer26 keeps 12 instances at 0.35 mA each. Its lowest VCE at cold over the settled window is 0.23 V, below the 0.4 V at which the card's fit begins, so that figure lies outside the card's fitted range.
     - Chain vce_min_v at cold.
   * - R25
     - A true sigma of 0.436 deg reads above 0.5 deg in a 30-sample run one time in eight.
     - risks phase_sigma
     - Target 0.40 deg. The built chain reads 0.61 deg over 30 samples and 0.586 deg over 200, so the row is unmet whatever the draw.
     - The phase_sigma row; the 200-sample make target (mismatch200).
   * - R26
     - The 6 ns mismatch deck cost 175 s a sample, 87 core-minutes for 30.
     - risks the CI budget
     - The mismatch deck runs 2 ns and reads its last 13 periods of 13 GHz. On four seeds it agrees with the 6 ns deck within 0.012 deg. The chain's final run keeps 23 ns, because its power figure still drifts at 14 ns (40.2 mW against 39.7 mW at 19 ns).
     - "Design-review runs at typical", sections 11 and 12; CI time in the closing run.
   * - R27
     - The slow-to-fast spread of about 10 dB at code 7 is wider than the 6.7 dB trim and its 2.9 dB window.
     - blocks amplitude
     - l26 of 0.41 nH puts code 0 on the inductive side, which keeps the trim at 6.6 dB or more at the four corners and at the ff_wcs crossing with the heavier load. The chain's code 1 at fast is 309 mV and its code 7 at cold 267 mV, so the trim covers typ, cold and fast. Slow would need its code 7 about 5.7 dB higher. A bias that holds its current at slow was not built ("Gain line-up study", section 5).
     - Rows trim_range, trim_step and trim_monotonic at every corner; chain amplitude at every corner.
   * - R28
     - Every bias current raised by 26 % at slow moved code 7 from 128 to 149 mV, because the level is lost in the devices at 85 C and buffer26's output current is its current gain times the core's.
     - blocks amplitude at slow
     - A second buffer26 stage was studied in four forms and built in one. The driver has gain to spare at every corner but slow, where the interstage reads 35 to 61 mV at code 7 against 242 to 322 mV at fast. The built emitter-sink line-up read 83 mV at slow, below the one-stage buffer26's 131 mV, so the one-stage buffer26 stays.
     - "buffer26 output stage study", sections 3 and 4; chain amplitude at every corner.
   * - R29
     - The driver's 0.32 mA into an interstage at the angle rule gives about 1.9 VT at slow, where a held stage is 3.4 dB under its limit.
     - blocks amplitude at slow
     - Confirmed on the study deck: the output stage's base sees 28 to 54 mV at slow and code 7, where its 26 GHz current is 0.4 to 0.75 of its mean current.
     - Study runs os_v1, os_v4 and os_k4 at slow ("buffer26 output stage study", section 6).
   * - R30
     - An output stage without a cascode puts about 2.3 fF of drawn HBT capacitance on the LO pin and reaches 1.64 V of VCE at fast.
     - blocks phase_sigma
     - Every studied output stage keeps an sg13_lv cascode with its gate at VDD. The highest output HBT VCE at fast is 0.60 to 0.80 V.
     - Study runs at fast; not built.
   * - R31
     - A servo on the LO load resistor cannot sense the mean current against an input pair's offset.
     - blocks amplitude and image
     - No loop was built. The mean current was held by a bypassed emitter resistor (75 mV, fits at cold, lets the mean rise from 0.78 to 1.50 mA at fast) and by an emitter sink (holds it at 1.19 to 1.20 mA, needs the base at 0.96 to 1.02 V at cold and leaves 0.14 to 0.16 V of VCE).
     - "buffer26 output stage study", sections 3 and 6.
   * - R32
     - At 0.44 core-minutes per ns the plan's chain and model benches did not fit 20 minutes of CI.
     - risks the CI budget
     - The chain's search runs last 2 ns from the operating point and read their last 1 ns. The final run keeps 23 ns, because a 16 ns run read the power at typ as 40.03 mW against 39.67 mW, its supply current not yet settled. The model bench takes 221 to 264 s of one core a corner in place of about 930 s.
     - Per-bench CPU times and the wall time of .ci/run on a clean clone, in the closing run.
   * - R33
     - The trim rows and the trim fault measure the steering segments that the new line-up drops.
     - fails met project rows
     - The line-up was not built, so the steering segments, the small-signal trim rows and the segment fault stay. The built attempt carried its rows to a large-signal deck of the whole chain at codes 0 to 7, which read a range of 5.1 dB at slow and a largest step of 1.67 dB at fast.
     - Rows trim_range, trim_step and trim_monotonic on buffer26_trim; "buffer26 output stage study", section 4.
