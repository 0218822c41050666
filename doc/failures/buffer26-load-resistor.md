# buffer26: the load resistor held the LO node far below 300 mV

The first cut had the 78 ohm load resistor in series with the inductor and nothing across it. The LO node (about 160 fF of upconverter gates, HBT collectors and Miller capacitance) could then not be brought to a zero-phase point anywhere from 10 to 50 GHz, because the series resistance alone is larger than 1/(2wC). The best inductor (1.0 nH) gave 64 ohm at 26 GHz. buffer26_tb.sp at typical printed 91 mV at code 4, 65 to 102 mV over the codes (3.9 dB) and X26 0.257 V at 2.86 mA per side.

A 0.6 pF cap_cmim now bypasses each load resistor, as in buffer13. The resistor keeps the DC drop and the inductor tunes the node by itself.
