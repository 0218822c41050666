# bias: the VB26 replica lost current at cold

The first VB26 branch (16 PMOS units through a 64 um series switch into the replica) gave buffer26 2.98 mA per side at typical but 2.24 mA at cold and 2.36 mA at slow (`signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER`, schematic). An operating point of the same deck showed VB26 at 0.88 V at cold with the switch dropping 110 mV, which left the PMOS units 90 mV and put them in triode. The gain at slow fell short, with 24.9 dB at code 7.

The series switch was widened to 200 um (8 fingers), and the replica branch now takes 34 units (1 mA) into four replica instances, which also charges the VB26 node twice as fast. The current per side is now 3.14 mA at typical, 2.74 mA at slow, 3.57 mA at fast and 2.69 mA at cold. The spread that remains follows the rail current itself and the VBE of the replica near the top of the supply at cold, where VDD less VB26 is only 0.19 V.
