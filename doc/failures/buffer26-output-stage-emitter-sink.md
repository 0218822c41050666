# buffer26: the emitter-sink second stage lost 7 dB at slow when built

The third form put an sg13_lv current sink under the output stage's emitters, bypassed by 2 pF, with its base on a replica 70 to 90 mV above the stage's own VBE. The sink holds the mean current at every corner (1.19 to 1.20 mA at code 7 on the study deck, run os_k4), and the study gave 197 mV at slow and code 7 with 193 mV at fast and code 0, a spread of 12.5 dB at one code.

It was then built as xschem cells (a driver of nine and then eight instances, four output instances per side over a sink six and then seven times the bias master, a VBO replica and a trim of three cascaded mirrors with switched leg ratios) and run in the chain with `signoff sim signoff/lo_doubler.toml chain --corner CORNER`, schematic leaves with the extracted core. The second cut, with the core node and the LO node set for the phase sigma, read 313 to 316 mV at typ (code 7), 83 to 84 mV at slow (code 7), 348 to 349 mV at fast (code 1) and 191 to 195 mV at cold (code 7), 39.18 mW at typ and 10.23 ns of wake-up at cold. One output instance at area 1.1 moved the I/Q phase by 0.094 deg on the study cell, about 0.33 deg of sigma over twelve instances.

The causes are the drive at slow and the cost of the phase measures. The pad that sets the core node at the driver's angle costs about 2 dB, the lower l26 for an LO node of about 220 ohm 1.2 dB, and the eighth driver instance 1 dB, on top of a stage that sees under two thermal voltages of drive at slow. The sink needs its base at 0.96 to 1.02 V at cold and leaves 0.14 to 0.16 V of VCE on the output HBTs.

Not kept: the cells were reverted to the one-stage buffer26, which reads 131 mV at slow. The study is the analysis of the amplitude row ("buffer26 output stage study", section 6).
