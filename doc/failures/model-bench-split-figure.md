# model: an echoed figure split by an ngspice note

In the faults stage of `make check` at commit b11a254, on a clean clone, the model bench at fast stopped with "no figure gain26_code2" under the planted delay-capacitor fault, so the fault could not be judged there. The buffer26 AC deck needed gmin stepping at code 3, and ngspice wrote its notes on standard error, unbuffered, into the same log as its buffered standard output. The line "gain26_code2 = ..." was cut after its name, and the bench read no value.

Fixed in the bench's ngspice runner: standard output and standard error now go to NAME.log and NAME.err, figures are read from the first alone, and both are searched for errors. A test runs a stand-in ngspice that writes a figure on standard output and a note on standard error.
