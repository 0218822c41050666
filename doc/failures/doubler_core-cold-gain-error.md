# doubler_core: gain error of +2.7 % at cold with the bypassed buffer13

With the emitter bypass in buffer13, the core_block bench gives a gain error abs(OQ)/abs(OI) - 1 of +2.72 % at cold, over the core's 2 % target (`signoff sim signoff/lo_doubler.toml core_block --corner cold`, schematic leaves with the extracted core). The other corners read -0.05 to +1.20 %. dtheta is -0.08 deg and the image ratio -37.4 dB at cold, so the image still meets -32 dB and the -35 dB aim.

Before the bypass the same bench read +0.09 % at cold. The bypass raised the gate peak at cold from 102.2 to 118.5 mV and the signal peak from 121.8 to 146.9 mV, and the bias cell sets the lowest overdrive of the four corners there (0.339 V). The core_sweep bench at cold (`signoff sim signoff/lo_doubler.toml core_sweep --corner cold`) shows that g rises with the drive and falls with Vov. At Vov 0.35 V it reads 1.000, 1.024 and 1.054 at 80, 100 and 120 % of the nominal drive. The 5 % narrower sin quads were sized for the former drive, so they no longer take out the whole of the switches' odd-order gain at cold.

Open. A higher overdrive at cold or a drive level that falls at cold would bring g back, at the cost of output. The chain bench, whose I/Q gain error follows this figure, has not been run with the bypass.
