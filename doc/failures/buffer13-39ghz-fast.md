# buffer13: 39 GHz at the core ports at fast

At fast the core's signal ports carry 0.39 % of 39 GHz and its gate ports 0.33 %, over the 0.3 % that the LO doubler architecture allots to the drive (buffer13_block bench, `signoff sim signoff/lo_doubler.toml buffer13_block --corner fast`). The other corners read 0.11 to 0.22 %.

The 39 GHz is mostly the core's own port current, which flows into the collector node (about 14 ohm per side at 39 GHz). At fast the bcs capacitors and the faster switches raise both. It costs about 1 deg of dtheta at most, and the core_block bench reads -1.03 deg and an image ratio of -37.6 dB at fast.

Open. A larger tuning capacitor lowers the 39 GHz impedance but also the inductor's parallel resistance and with it the drive (see "doubler_core: the output current stays near 0.26 mA").
