# buffer26: the core tank node is regenerative without the core

At 26 GHz buffer26 presents a negative input conductance. The likely path is the feedback through the base-collector capacitance from its tuned collector, but no run has separated it. The small-signal run of the buffer26_block bench at typical and code 4 gives the core output node without the core (tank, 25 fF of switch and wire capacitance, buffer26) a conductance of -3.0 mS per side at 26 GHz, and -3.1 mS at its lowest between 20 and 32 GHz. Less the tank and the 25 fF, the input of buffer26 alone reads -4.3 mS and 95 fF per side.

The switches of the core add about 7.5 mS per side (four switches of 530 ohm at Vov 0.39 V), so the node stays stable in normal operation. The net conductance is small, though, and the AC run of the core_block bench puts the loaded Q of the tank at 13.4 (26.06 GHz, 417 ohm differential), where the LO doubler architecture (section 3, output tank) asks for 2 or less. A run of the same deck made directly in ngspice, with a 95 fF capacitor in place of each buffer26 input, gave a loaded Q of about 2.2. This is the high loaded Q that the failure note "chain: I/Q phase sigma of 9.2 deg under mismatch" names as the cause of the phase sigma.

The node relies on the switches to stay stable. No run has yet checked a state in which buffer26 is biased while the switches are off or weak, such as the first nanoseconds of wake-up, when VBS settles in 3.8 ns and VG only in 6.7 ns (bias_block bench at typical), or the slow corner.

Open. The fix is a positive input conductance for buffer26 (a resistive part in the base feed or a lower Q at its collector), or a loss on the tank node that does not depend on the switches. Either costs gain that buffer26 does not have in hand today.
