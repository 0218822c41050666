# buffer13: a series capacitor into a base shunt cannot step the pad down

The first form of the input match was a series cap_cmim from the pad into the base with an rppd shunt from the base to VB13. An AC sweep of one half circuit at typical (series cap 15 to 60 um square, shunt 4 um wide and 0.5 to 3 um long, the 0.5 nH bondwire and 60 fF pad in front) gave at best -15.6 dB of S11, and at every point the base swing was 1.08 to 2.07 times the swing at the source side of the bondwire, never under the 0.56 that 70 mV needs.

The cause is that the capacitor is lossless. The real part that the pin must see for a match (about 70 ohm in series form, set by the bondwire and pad) then comes entirely from the base network, so the base voltage is at least 0.9 times the pin voltage, and the pin swings about 159 mV.

The fix moves the shunt ahead of the base. The series capacitor (2 pF) now only blocks DC, the 80 ohm shunt sits on the node behind it, and a 75 fF over 340 fF capacitive divider feeds the base, with a 500 ohm rppd for its bias. The base swing is 21 mV at S11 -28 dB.
