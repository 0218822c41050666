# bias: the series switches took the mirror's headroom at 1.08 V

The chain at slow picked code 7 and gave 95 to 97 mV at the LO pins, against 250 to 350 mV, with buffer13 at 2.46 mA and buffer26 at 3.65 mA per side where typical gives 3.29 and 4.21 mA (`signoff sim signoff/lo_doubler.toml chain --corner slow -j 1`, schematic core). An operating point of the buffer26_trim deck at code 7, made directly in ngspice, showed where the replica currents went. The series switches dropped far more than the 30 mV they were sized for, and the PMOS units of VB13 were left with 0.07 V of VSD at cold. The figures are listed in the following table.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| VB13 switch drop (mV) | 97 | 124 | 75 | 79 |
| VG switch drop (mV) | 166 | 158 | 176 | 166 |
| VB26 switch drop (mV) | 52 | 67 | 40 | 43 |
| VB13 replica (mA) | 0.617 | 0.488 | 0.707 | 0.417 |
| VB26 replica (mA) | 1.402 | 1.213 | 1.596 | 1.184 |

The kit's PMOS model gives a wide single finger a much higher on-resistance than the same width split into narrow fingers. The 80 um VB13 switch was one finger, and the 200 um VB26 switch in 8 fingers dropped 59 mV where 16 fingers drop 30 mV.

The switches of VB13 and VG were widened to 320 um in 16 fingers and 256 um in 8 fingers, and the mirror units went from 10 um by 0.3 um to 20 um by 0.6 um for a higher output resistance at low VSD. VB13 went from 21 to 20 units and VB26 from 46 to 45 to hold the typical currents. The replicas now carry 0.636, 0.574, 0.709 and 0.552 mA (VB13) and 1.415, 1.243, 1.597 and 1.257 mA (VB26) at typical, slow, fast and cold (same operating point). The VB26 switch was also split into 16 fingers, but that raised the power-down current with the fast models at 85 C to 2.39 uA (1.18 uA with the former cell, from an operating point of the bias_block deck made directly in ngspice), against 2 uA, because narrow fingers leak more. It was put back to 8 fingers, which gives 1.54 uA in the same operating point.

The chain at slow, now on the extracted core and with the VB26 switch still in 16 fingers, picks code 7 and gives 89.9 to 91.5 mV (`signoff sim signoff/lo_doubler.toml chain --corner slow -j 1`). A 4 ns run of the same chain deck at code 7, made directly in ngspice, gave 84.2 mV with the former bias cell and 90.1 mV with this one, with the core tank at 3.37 and 3.48 mV per side. The headroom is therefore worth about 0.6 dB at slow, and the corner remains about 8.9 dB short.

Two other changes were tried in the same way and dropped. A 1 kohm rppd between the rail diode's drain and its gate, which sets the diode at about the VSD of the outputs, raised every replica by 7 to 10 % at every corner and left the slow-to-typical ratio at 0.86, so it only cost power. VB13 at 24 units raised the 4 ns chain run at slow from 90.1 to 101.7 mV and the tank to 3.93 mV, because the core's output follows its drive at this corner, but it adds about 1.6 mW at typical, where the chain already stands near the 40 mW limit.

Open. The rest of the shortfall is the core's output level at slow, not the bias.
