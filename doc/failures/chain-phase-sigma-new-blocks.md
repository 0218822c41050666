# chain: I/Q phase sigma of 0.99 deg with the cascoded buffer26

The reworked core and buffer13 with the first cascoded buffer26 gave a phase error sigma of 0.99 deg over 4 samples (seeds 1 to 4: -2.02, -1.10, -1.16 and +0.37 deg), against the 0.5 deg limit. The run was `signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 4 -j 2` on the schematic.

Runs of the same deck with mismatch on for one block at a time split it into two large parts and three small ones ("Design-review runs at typical", section 7). buffer26 alone gave 0.78 deg and the upconverter gates on the LO pins alone gave 1.20 deg. The core gave 0.12 deg, the bias cell 0.08 deg and buffer13 0.02 deg. The two large parts happened to cancel in samples 2 and 4, which is why the total read less than the upconverter gates alone.

The buffer26 part comes from the kit's 10 % area draw on its 12 HBT instances per side. All of them share one base voltage, so their input admittance scales with the sum of their areas (2.9 % sigma per side), and the change has the admittance's own angle of 64 deg. The core tank was nearly resistive (20.7 ohm at -9.6 deg in the chain), so most of that change turned into phase. One instance at area 1.1 moved phase_error_deg by -0.056 deg.

Fixed in the core tank for the buffer26 part. The output damping resistors were removed and the tank was detuned to a capacitive angle of about 53 deg (1.5 nH and 75 fF per side), which is close to the angle at which a change in buffer26's input admittance moves only the amplitude (block note "doubler_core", section 4). With the upconverter gates' mismatch off, the sigma fell from 0.83 to 0.02 deg over the same four seeds. The upconverter gates remain, see the failure note "chain: phase sigma of 1.17 deg from the upconverter gates on the LO node".
