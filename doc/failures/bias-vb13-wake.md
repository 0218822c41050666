# bias: vb13 settles in 14 ns

With the two buffer13 cells as its load, vb13 reaches 1 % of its final value 14.4 ns after EN rises (typical, code 4, bias_tb.sp). The load holds about 8.7 pC at 0.89 V, mostly the 2 pF input series capacitors of buffer13 that charge through its shunt resistors, against the 2 pC that the 0.66 mA replica current was sized for. At 0.66 mA this charge alone takes 13 ns.

The buffer13 series capacitors were cut from 2 pF to 0.6 pF (20 x 20 um), which is still 20 ohm at 13 GHz. The charge on vb13 falls to about 2 pC, and the whole chain wakes in 6.2 ns at typical and 8.4 ns at cold (chain bench, `signoff sim signoff/lo_doubler.toml chain`, schematic). S11 moved from -30 dB to -24 dB at typical.
