# buffer26: trim range of 2.4 dB

buffer26_tb.sp at typical gives 151.5 mV at code 0 and 199.6 mV at code 7 (2.4 dB) for a signal current that goes from 0.8 to 2.3 mA. The input is a 100 ohm source into the coupling capacitor and the signal transistors' input capacitance (95 fF at code 4). Most of that capacitance is diffusion capacitance that grows with the current, so the base voltage falls as gm rises, and the collector current follows fT, which rises only slowly at 0.15 to 0.3 mA per emitter.

Behind the real core tank the picture changes. The buffer26_block bench at typical, driven from a stand-in of the core output that gives 55 mV at the tank at code 4, reads 135 mV at code 0 and 346 mV at code 7, a range of 8.2 dB. The tuned tank holds the buffer's capacitance, so the 100 ohm source of the first bench was the main cause. The first steps are now too coarse (see buffer26-trim-first-step).
