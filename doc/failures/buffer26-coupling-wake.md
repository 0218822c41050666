# buffer26: the 1.2 pF input coupling slowed the wake-up

To gain about 0.5 dB, the input coupling was raised from 600 fF to 1.2 pF (28 x 28 um) with a 0.45 kohm base feed, and the VB26 replica was cut from 1 mA to 0.72 mA in two instances to bring the bias cell nearer its budget. The chain then woke in 10.9 ns at typical and 13.4 ns at slow against 10 ns (`signoff sim signoff/lo_doubler.toml chain --corner typ -j 1` and `--corner slow`, schematic), where the first cut woke in 7.0 ns at typical.

The waveforms of the final run showed the replica collector rising over 4.5 ns after the delayed enable, and the LO envelope following it. VB26 has to charge the four coupling capacitors to about 0.83 V, which is 3.9 pC, and the replica current is all that charges it. At 0.72 mA that takes about 5.4 ns, against 2 ns for 2 pC at 1 mA before.

The coupling is back at 600 fF with the 0.8 kohm feed, and the replica carries 1.44 mA in four instances, so VB26 charges its 2 pC in about 1.4 ns at typical. The chain now wakes in 6.4 ns at typical and 8.3 ns at slow (same commands). The bias cell draws more current for it (see the bias block note).
