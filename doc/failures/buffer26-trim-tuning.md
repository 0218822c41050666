# buffer26: the LO node tuning moves with the trim code

The LO node's centre frequency falls by about 1.1 GHz from code 0 to code 7, because a signal segment that is on loads the node with more capacitance than one that is off. The shift adds to or takes from every trim step, depending on where 26 GHz sits. With l26 = 0.46 nH the centre runs from 27.2 to 26.2 GHz and the largest step at typical was 1.45 dB (code 0 to 1), against the 1.5 dB limit. With l26 = 0.48 nH the centre sits below 26 GHz at the upper codes and the range at fast fell to 5.85 dB, against 6 dB. Both runs were `signoff sim signoff/lo_doubler.toml buffer26_trim --corner CORNER` on the schematic.

The fix sets l26 to 0.47 nH, which puts 26 GHz inside the centre's travel at every corner, and makes the TRIM0 segments (signal and dump) 0.93 units wide in place of 1. The first two steps are then 20·log10(6.93/6) and 20·log10(8/6.93), both 1.25 dB, so the coarsest step of the 6, 1, 2, 4 weighting is gone. The trim now reads a range of 6.7 to 7.4 dB and a largest step of 1.29 to 1.36 dB at the four corners.
