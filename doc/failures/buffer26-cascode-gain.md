# buffer26: the first cascode stage gave 23.3 dB at code 4

The first schematic of the cascoded buffer26 gave a gain of 23.3 dB from the tank node to the LO pin at code 4 and typical, against the 26 dB (a gain of 20) that takes the core's 15 mV to 300 mV. It had 12 HBT instances under 6 um cascode units, a 300 fF input coupling, a 1 kohm base feed, a 1.7 ohm load resistor and l26 = 0.42 nH. The run was `signoff sim signoff/lo_doubler.toml buffer26_trim --corner typ` on the schematic, which read 2.81 mA per side and a LO node impedance of 377 ohm at 26 GHz.

Scratch runs of one side found three causes. Each Nx=1 npn13G2 carries 28.5 ohm of emitter resistance in the kit's VBIC card, so an extra emitter resistor of even 1 ohm per side cost about 1.5 dB, and the stage's transconductance at 26 GHz is near 55 mS at 3 mA instead of the 116 mS of Ic/VT. The 300 fF coupling lost about 2 dB against the 90 fF input. The 13 cascode units that are on, and the 13 signal units whose drains sit on the LO node, put about 40 fF of drain capacitance there beside the 32 fF of the upconverter gates.

The fix keeps the emitters on VSS with no resistor, raises the coupling to 600 fF (20 x 20 um) with a 0.8 kohm base feed to keep the wake time constant near 0.5 ns, narrows the cascode unit to 5 um, lowers the load resistor to about 1.2 ohm and sets the current to 3.1 mA per side. The gain at code 4 and typical is now 27.3 dB. The LO node's loaded Q is 6.4 to 7.8 over codes and corners, above the Q of about 5 in the LO doubler architecture (section 3), because a Q of 5 on this node would need about twice the transconductance. At cold the HBT keeps 0.30 V of VCE under the narrower cascode.
