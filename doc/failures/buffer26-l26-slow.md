# buffer26: a larger l26 cost the trim range at fast

The LO node's centre at code 7 sits at 26.2 GHz at slow and 25.4 GHz at fast, so a larger inductor moves slow toward 26 GHz and fast away from it, which favours the slow corner. A run of the buffer26_trim deck with l26 = 0.46 nH, made directly in ngspice with the present bias cell, gave 28.65 dB at code 7 at slow (0.10 dB more than 0.45 nH) and a trim range of 5.78 dB at fast, against the 6 dB of the trim range row.

l26 stays at 0.45 nH.
