# chain: phase sigma of 1.17 deg from the upconverter gates on the LO node

With the detuned core tank the mismatch deck still gave a phase error sigma of 1.17 deg over 4 samples (seeds 1 to 4: -0.48, -1.32, +0.22 and +1.45 deg), against the 0.5 deg limit. The runs were copies of the signoff deck of each sample with the new core cell and ltank = 1.5 nH, run directly in ngspice ("Design-review runs at typical", section 7). They come from the schematic.

Almost all of it is the mismatch of the upconverter gates on the LO pins. With only that mismatch on, the same seeds gave deviations from the nominal run of -0.63, -1.49, +0.11 and +1.35 deg, and with everything but that mismatch on, the sigma was 0.02 deg. The gates are two sg13_lv nMOS of 10 um by 0.13 um per pin, with ten fingers each. The LO node turns a change of their capacitance into phase at 2.5 deg per fF on one pin (2 fF of cparasitic on LO_IP moved phase_error_deg by -5.05 deg), because it is a tuned node of about 500 ohm (loaded Q near 7 on 0.47 nH). The 1.2 deg corresponds to about 0.24 fF of sigma per pin.

The fix lies outside the core. The LO node's sensitivity must fall by about three times, to about 0.85 deg per fF, for the load to take 0.4 deg. A node driven by a current I at a swing V moves by w·dC·V/I·cos(phi) for a node angle phi, so the options are more signal current in buffer26 at the same swing, or a detuned LO node that keeps its swing. A 45 deg angle gives a factor of 0.71 but needs 1.4 times the node's parallel resistance (a loaded Q near 10 on an inductor of Q 15), and the rest would need about twice the signal current. A lower loaded Q alone would cost the gain that buffer26 lacks today. No buffer26 variant was run.

The load model matters less than it might. The kit draws one gate length per instance (2 nm sigma, whatever the width), so each draw stands for ten fingers here. A copy of the load with each pin's gate as 20 one-finger instances gave 0.77 deg with mismatch on in the load alone (seeds 1 to 4, on other draws than the two-instance load), not the 0.38 deg that length draws alone would give. The threshold draw, which the kit scales with gate area, must carry much of it, likely because the gates swing close to threshold at the LO trough.

The gates are now modelled one instance per finger, as every drawn device is extracted. The chain with the buffer13 emitter bypass and l26 = 0.42 nH, which puts the LO node near resonance at code 4, read 0.641 deg over 30 samples at typ (`signoff sim signoff/lo_doubler.toml mismatch --corner typ --samples 30`, schematic leaves with the extracted core), against 1.38 deg with the former load. With the other blocks' shares of 0.15 deg in quadrature, the gates' share is about 0.62 deg at an LO node of about 395 ohm real part. The sign-off run with l26 = 0.41 nH read 0.611 deg over 30 samples. Detuning the node to the plan's 230 ohm would bring the estimate to about 0.38 deg but costs 2.4 dB at typ and 3.3 dB at cold ("Gain line-up study", section 4), which would put both corners under 250 mV, so it was not built.

Open.
