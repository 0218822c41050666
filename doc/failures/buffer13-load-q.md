# buffer13: the series R-L load cannot reach a loaded Q of 3

With the 80 ohm load resistor in series with the inductor and no bypass, an AC sweep of the collector impedance from 4 to 24 GHz at typical (inductor 0.5 to 2 nH at Q 12, the core stand-in of 110 fF and 2 kohm) found no zero-phase point for inductors of 0.5 to 0.9 nH, and for 1.1 to 2 nH only one at 4.4 to 6.8 GHz. The impedance at 13 GHz stayed under 152 ohm.

The cause is the series resistance. With about 110 fF on the node, the inductor needs about 100 ohm of reactance, so the 80 ohm resistor alone holds the series Q near 1.

The fix puts a 0.6 pF cap_cmim across each load resistor inside the cell. The resistor keeps its 0.2 V DC drop but leaves the tank at 13 GHz. The collector node then tunes to 13.0 GHz with a 1.38 nH inductor at a loaded Q of 4.6, and the third harmonic at the collector is 0.016 %.
