# doubler_core: quadrature error from third harmonic on the drive

At the nominal drive the core gave dtheta = 1.15 deg and g = 1.009. At half the drive dtheta fell to 0.29 deg and g to 0.998, so the error goes with the square of the drive and comes from odd-order distortion. The gate and signal nodes carry 0.75 % and 0.79 % of 39 GHz. The port current of the quads contains a 39 GHz part (the 13 GHz conductance times the 26 GHz output), and the flat 150 ohm stand-in turns it into a voltage.

This is not fixed in the core. A shunt capacitor at the ports would also divide down the 13 GHz drive from the resistive stand-in. The tuned buffer13 load has a much lower impedance at 39 GHz, so the figure must be taken again with buffer13 in place.
