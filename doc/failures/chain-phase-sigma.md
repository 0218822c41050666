# chain: I/Q phase sigma of 9.2 deg under mismatch

The mismatch bench at typical gave a phase error sigma of 6.2 deg over 6 samples (`signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 6`) and 9.2 deg over the row's 30 samples (`signoff run signoff/lo_doubler.toml`), against the 0.5 deg limit. Runs with the kit's mismatch sections enabled for one device family at a time (4 samples each, seeds 11 to 14) gave 12.6 deg for the HBTs, 2.2 deg for the MOS devices, 0.24 deg for the resistors and 0.01 deg for the capacitors. With HBT mismatch enabled only in buffer26 the sigma was 12.0 deg, against 0.06 deg for buffer13 and 0.13 deg for the bias cell.

The cause is the loaded Q of the two tuned nodes after the core. The core tank lost its padding at integration, so buffer26's input (about 95 fF, with a negative input conductance near -4 mS) is most of the node, and the LO node runs its inductor at Q 15 because the load resistor is bypassed. A 3.5 % change in the summed area of eight HBT instances then moves both tuned nodes by degrees.

Open. The fix needs a lower loaded Q at both nodes, which costs gain that buffer26 does not have in hand today. It belongs to the corner and mismatch stage.
