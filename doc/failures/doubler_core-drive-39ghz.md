# doubler_core: the 39 GHz on the drive sets the phase error

The first cut gave dtheta = -2.0 deg at typical and -3.0 to -3.3 deg at slow at the core outputs, whatever the tank's Q, and it had 2.5 % of 39 GHz at the gate and signal ports.

Variants of the core_block deck were run directly in ngspice at typical to separate the causes. The core (2 um by 0.13 um switches, Vov 0.39 V) was driven at its four ports by sources of 180 mV and 1 ohm, with no buffer13, and loaded with 29 ohm per side. The results are listed in the following table.

| drive | g - 1 | dtheta |
|---|---|---|
| clean | +7.1 % | -0.40 deg |
| 1 % of 39 GHz in phase with the fundamental | +3.1 % | -0.72 deg |
| 1 % of 39 GHz in quadrature | +6.5 % | +1.76 deg |
| 1 % of 39 GHz in antiphase | +11.2 % | -0.08 deg |
| clean, 60 ohm source | +1.6 % | -0.45 deg |

A 39 GHz component h3 on the drive moves g by about 4·h3 when it is in phase and dtheta by about 4·h3 radians when it is in quadrature. In the first cut the core's own port current put 2.5 % onto the ports through the capacitive collector impedance of buffer13 at 39 GHz. Its in-phase part happened to cancel most of the core's gain error and its quadrature part gave the -2 deg. With a clean drive the core's own dtheta is under 0.5 deg, but the switch nonlinearity leaves g about 7 % high. That error grows with the square of the drive (2.8, 7.1 and 12.4 % at 120, 180 and 240 mV). At 0.25 um length it is 5.0 % at typical and 7.3 % at cold, against 7.1 and 9.1 % at 0.13 um.

The fix holds the 39 GHz at the ports low with 0.2 pF tuning capacitors at the buffer13 collectors, uses 0.25 um switches and takes the remaining gain error out with sin quads 5 % narrower than the cos quads. The core_block bench now gives dtheta of -0.60 to -1.03 deg and an image ratio of -37.6 to -44.3 dB at the four corners.
