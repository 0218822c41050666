# buffer26: first trim steps of 2.5 and 1.8 dB

The buffer26_block bench at typical, driven from a stand-in of the core output that gives 55 mV at the tank at code 4, reads 135 mV at code 0 and 179 mV at code 1 (2.47 dB), then 219 mV at code 2 (1.77 dB). Every later step is under 1.5 dB, the range is 8.2 dB and the trim is monotonic. The LO doubler architecture (section 5, trim) asks for steps of at most 1.5 dB.

The bias cell gives the signal transistors (3 + c) units of the 12 per side, so code 0 to 1 is a third more current and code 6 to 7 only a ninth. The gain follows the current closely, and the drive at the tank node also rises with the code (37 mV at code 0, 61 mV at code 7), most likely because buffer26's negative input conductance grows with its signal current. Equal current steps therefore give steps in dB that shrink from 2.5 dB to 0.4 dB.

Open. More fixed units on the signal side (which narrows the range) or weights that rise with the code would even out the steps. The chain's trim search at typical picks code 4, so the large steps lie below the codes that typical uses, but a corner that needs a low code gets the coarse steps.
