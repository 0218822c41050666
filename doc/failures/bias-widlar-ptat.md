# bias: a Widlar current did not rise enough with temperature

The gain of buffer26 goes as Ic/VT, and the slow corner runs at 85 C, so a current that rises in proportion to absolute temperature would add about 1.5 dB at slow against typical. The only open-loop reference that the bias cell can build from IREF and fixed devices is a Widlar source. A trial placed one npn13G2 diode at 125 uA and four npn13G2 instances with their bases on it and an rppd of about 345 ohm (w 2 um, l 2.4 um) in their common emitter. An operating point of that circuit alone, run directly in ngspice with the corner models of the project, gave the output currents in the following table.

| corner | typ | slow | fast | cold |
|---|---|---|---|---|
| Widlar output (uA) | 118.8 | 125.5 | 107.2 | 98.5 |
| change against typical (%) | 0 | +5.6 | -9.8 | -17.1 |

The slow corner gains 5.6 % where Ic/VT needs 19 %, because the rppd resistance is 10 % higher at the wcs corner of slow. The cold corner, which shares that resistor corner and has its own shortfall, loses 17 %. The source was not added. A current that tracks temperature without following the rppd corner needs a resistor with a strong temperature coefficient, which is not among the devices this IP may use, or a loop, which the bias cell does not have.
