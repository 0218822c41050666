# bias: the cell draws 2.5 mA against its 1.5 mA budget

The bias cell draws 2.52 mA at typical, 2.28 mA at slow, 2.80 mA at fast and 2.27 mA at cold with EN high (bias_block bench, `signoff sim signoff/lo_doubler.toml bias_block --corner CORNER`, schematic leaves with the extracted core). The power budget gives it 1.5 mA.

The VB26 replica takes 1.07 mA at typical, the VB13 replica 0.64 mA, the VG replica 0.5 mA and the mirror rail about 0.27 mA. The VB26 replica is a quarter of a buffer26 side at the same current per instance, so that buffer26 runs at its density, and its current alone charges the four 600 fF input couplings of buffer26 after the delayed enable. Cutting it from four instances (1.41 mA) to three lowered the cell's current from 2.88 mA and lengthened the LO envelope's settling at cold in the same bench from 8.83 to 9.56 ns, against the specification's 10 ns wake-up. The 8.83 ns was taken with the VB26 switch in 16 fingers and without the buffer13 bypass.

Open. The whole IP must still be held to 40 mW at typical, and the chain bench has not been run with the three-instance replica.
