# buffer26: trim range of 2.4 dB

buffer26_tb.sp at typical gives 151.5 mV at code 0 and 199.6 mV at code 7 (2.4 dB) for a signal current that goes from 0.8 to 2.3 mA. The input is a 100 ohm source into the coupling capacitor and the signal transistors' input capacitance (95 fF at code 4). Most of that capacitance is diffusion capacitance that grows with the current, so the base voltage falls as gm rises, and the collector current follows fT, which rises only slowly at 0.15 to 0.3 mA per emitter.

Not fixed. A range of 6 dB with binary-weighted linear steps would need a drive that is closer to a voltage source (a core tank whose node holds the buffer's capacitance), or a trim that also changes the load.
