# chain: phase sigma of 1.17 deg from the upconverter gates on the LO node

With the detuned core tank the mismatch deck still gave a phase error sigma of 1.17 deg over 4 samples (seeds 1 to 4: -0.48, -1.32, +0.22 and +1.45 deg), against the 0.5 deg limit. The runs were copies of the signoff deck of each sample with the new core cell and ltank = 1.5 nH, run directly in ngspice ("Design-review runs at typical", section 7). They come from the schematic.

Almost all of it is the mismatch of the upconverter gates on the LO pins. With only that mismatch on, the same seeds gave deviations from the nominal run of -0.63, -1.49, +0.11 and +1.35 deg, and with everything but that mismatch on, the sigma was 0.02 deg. The gates are two sg13_lv nMOS of 10 um by 0.13 um per pin, and the kit draws one gate length per instance with 2 nm sigma whatever its width, about 1.5 % of each gate's capacitance. The LO node turns that into phase at 2.5 deg per fF on one pin (2 fF of cparasitic on LO_IP moved phase_error_deg by -5.05 deg), because it is a tuned node of about 500 ohm (loaded Q near 7 on 0.47 nH). About 0.24 fF of sigma per pin gives the 1.2 deg.

The fix lies outside the core. The LO node's sensitivity must fall by about three times, to about 0.85 deg per fF, for the load to take 0.4 deg. A node driven by a current I at a swing V moves by w·dC·V/I·cos(phi) for a tank angle phi, so the options are more signal current in buffer26 at the same swing, or an LO node that is detuned (about 60 deg, with a higher unloaded Q) and keeps its swing. A lower loaded Q alone would cost the gain that buffer26 lacks today. The load model also matters. Each pin's gate is two instances of ten fingers, so one length draw stands for ten fingers. If the upconverter is laid out so that its fingers vary independently, a model of one instance per finger would cut this share by about sqrt(10), but that must follow the upconverter's real layout and is not a change to the IP.

Open.
