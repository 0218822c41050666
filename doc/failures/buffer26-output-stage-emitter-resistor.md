# buffer26: a second stage held by an emitter resistor still spread 13.6 dB

The second form held the output stage's mean current by an rppd from its emitters to VSS, bypassed by 2 pF, with a 75 mV drop at every code, the most that leaves the replica's feed 100 mV at 1.08 V and -40 C. On the study deck (runs os_ve, os_v4 and os_s1) it gave at best 200 mV at slow and code 7, and 438 to 753 mV at fast and code 0, with the trim on the output current, on the driver's share, or on both.

A drop of 75 mV is about four thermal voltages at -40 C, and the drive at fast reaches 240 to 285 mV at the base, so the mean current still rose from 0.78 to 1.50 mA at fast and code 7. The trim then moved fast by 1.9 to 5.4 dB from code 7 to code 0 while it moved slow by 5.1 to 9.9 dB.

Not built. The next attempt held the mean current with a sink ("buffer26: the emitter-sink second stage lost 7 dB at slow when built").
