# buffer26: a narrower cascode left the HBT at 0.24 V at cold

A narrower cascode puts less drain capacitance on the LO node and lets a larger inductor raise its impedance. With 4 um units in place of 5 um and l26 = 0.52 nH, at 4.1 mA per side, a run of the buffer26_trim deck made directly in ngspice gave 0.8 to 1.0 dB more gain at typical, slow and cold, but a DC HBT VCE of 0.237 V at cold and 0.271 V at slow. The collector then swings by about 40 mV, which takes the HBT below 0.2 V at cold, into the onset of saturation.

The unit was made 5.5 um wide instead, which holds 0.28 V of DC VCE at cold and 4.2 mA per side at typical.
