# buffer13: the collector tunes below 13 GHz on the extracted core

The buffer13_block bench puts the differential collector's zero-phase frequency at 12.41 GHz at typical, 12.13 GHz at slow, 12.61 GHz at fast and 11.93 GHz at cold (`signoff sim signoff/lo_doubler.toml buffer13_block --corner CORNER`, schematic leaves with the extracted core). The note's target is 13 GHz, and the node is on the capacitive side there (-6 to -21 deg).

Three runs at typical separate the cause. With the core from its schematic (`signoff sim signoff/lo_doubler.toml buffer13_block --corner typ --schematic`) the node tunes to 13.27 GHz. With the extracted core and CY taken out of a copy of the deck, which removes the emitter bypass, it tunes to 12.42 GHz, and with the core tank set to 0.70 nH in another copy, to 12.41 GHz. Both copies were run directly in ngspice. The shift therefore comes from the drawn core's port capacitance, which the schematic core does not carry because it has no wire-load capacitors, and neither the bypass nor the core tank moves it. The former table of the buffer13 note was taken on the schematic core.

The collector impedance at 13 GHz is still 99 to 134 ohm differential over the corners, and the extracted core's ports see less 39 GHz (0.11 % at typical against 0.35 % on the schematic core). Open. A smaller collector tuning capacitor (CC1, CC2) would bring the node back to 13 GHz, at the cost of a higher 39 GHz impedance at the core ports.
