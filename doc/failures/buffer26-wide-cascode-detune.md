# buffer26: 5.5 um cascode units detuned the LO node

With the cascode units widened from 5 to 5.5 um and l26 left at 0.47 nH, a run of the buffer26_trim deck made directly in ngspice put the LO node's centre at 25.1 GHz at code 7 and typical and 24.8 GHz at fast. The trim range fell to 5.4 dB at typical and 4.9 dB at fast, against 6 dB, because 26 GHz then sat above the centre at every upper code, so that each step that added capacitance also detuned the node.

l26 is now 0.45 nH, which puts the centre at 26.9 to 25.7 GHz from code 0 to code 7 at typical and keeps 26 GHz inside its travel at every corner.
