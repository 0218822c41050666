# bias: the delayed buffer26 enable dipped the mirror rail a second time

The first delayed enable closed the VB26 series switch 3.9 ns after EN. The drains of its PMOS units fell from VDD to their working level at that moment, which dipped the rail vp a second time (43 mV) while VB13 and VG were still settling. The bias_block bench at typical (`signoff sim signoff/lo_doubler.toml bias_block --corner typ`, schematic) read VB13 settled in 7.2 ns, VG in 8.7 ns and the LO envelope within 1 dB only after 9.0 ns.

Two changes fixed it. The VB26 units are now steered, while EN is high and the delayed enable is low, into a diode-connected nMOS near the VB26 level, so that their drains never rise to VDD after EN and the only step on the rail comes with EN itself. The rail diode now carries 250 uA (ten times IREF) in place of 62.5 uA, which lowers its impedance. The rail dip is now 29 mV and settles in 2.7 ns, VB13 and VG settle in 5.1 and 6.7 ns, and the LO envelope settles in 7.2 ns with 0.6 % overshoot. The extra 190 uA of rail current flows whenever IREF is on, also with EN low, and is not part of the power-down row, which is taken with IREF off.
