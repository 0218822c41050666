# buffer26: a second stage with its base held at a voltage spread 14.6 dB

The first form of the two-stage buffer26 put the output stage's base on a replica voltage through 3 kohm, with its emitters on VSS (through 6 ohm of rppd under a 2 pF bypass), behind a driver of nine instances into an interstage at the angle rule. On the study deck with the real front end (run os_v1, `signoff sim signoff/lo_doubler.toml output_stage`, schematic bias and buffer13 with the extracted core) it gave 197 mV at slow and code 7 and 1011 mV at fast and code 0, with the trim on the output stage's current over 10.5 dB.

The cause is the drive. The interstage reads 55 mV at slow and 242 mV at fast at code 7, and a stage whose base is held at a voltage lets its mean current rise with the drive (0.76 to 1.78 mA at code 7 from slow to fast), so the level spreads by 14.6 dB at one code and the trim moves fast by only 0.5 dB.

Not built. The next attempt held the mean current ("buffer26: a second stage held by an emitter resistor still spread 13.6 dB").
