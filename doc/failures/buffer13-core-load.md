# buffer13: collector not tuned at 13 GHz behind the real core

With the doubler core, its tanks and buffer26 behind it (buffer13_block bench at typical, code 4), the differential collector impedance at the operating point has its zero-phase point at 18.5 GHz with a loaded Q of 0.67. At 13 GHz it reads 166 ohm at +26 deg. The collector swings 176 mV against 250 to 300 mV, and the gate and signal ports of the core carry 2.5 % and 2.6 % of 39 GHz against the 0.3 % that the image budget allots to the drive.

The always-on quads load each port with about Ron/4 (133 ohm at Vov 0.39 V) through the 0.99 pF signal coupling, which is most of the collector load. The node cannot hold a loaded Q of 3 against it, and with l13 = 1.38 nH the capacitance that remains tunes it well above 13 GHz. Most of the 39 GHz comes from the core's own port current. Two variants of the deck were run directly in ngspice to separate it. With each core port replaced by a linear load of the same size (0.99 pF into 133 ohm, and 120 fF), the collector carried 0.24 % of 39 GHz. With the output tanks shorted (0.01 nH), so that no 26 GHz output mixes back into the ports, it still carried 2.7 %.

Open. The image at typical is still -35.1 dB at the core outputs (core_block bench) and -35.0 dB in the chain, so the 39 GHz that the core makes does not act as the drive distortion that the review's estimate assumed. The corner stage must show whether it stays harmless at slow and cold, where the image misses the limit.
