# bias: vb13 settles in 14 ns

With the two buffer13 cells as its load, vb13 reaches 1 % of its final value 14.4 ns after EN rises (typical, code 4, bias_tb.sp). The load holds about 8.7 pC at 0.89 V, mostly the 2 pF input series capacitors of buffer13 that charge through its shunt resistors, against the 2 pC that the 0.66 mA replica current was sized for. At 0.66 mA this charge alone takes 13 ns.

Not fixed. Either the buffer13 series capacitors shrink, or vb13 gets a charge current of about 3 mA during wake-up, which the bias cell does not have today.
