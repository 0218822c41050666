# bias: the mirror rail dips at wake-up

The bias_block bench at typical, with the real neighbours and the drive on, shows every bias node settled within 1 % in 3.5 to 6.7 ns after EN, against the 1.5 ns that the LO doubler architecture (section 5, wake-up) budgets for the bias nodes. VG is the slowest, and its running mean overshoots to 0.962 V against a final 0.924 V.

The reference diode and the rail vp are never switched, as R6 asked, but the rail is still disturbed. While EN is low the drains of the output PMOS units sit at VDD, because their series switches are open. When EN closes the switches the drains fall to their working level, and this step couples into vp through the gate-drain capacitance of all the output units. A run of the same deck made directly in ngspice, with the drain of the VG group probed, showed that drain falling from 1.20 V to about 1.00 V within 1 ns of EN. The rail, held only by the 62.5 uA diode, dips by 70 mV and needs 5.6 ns to come back within 1 %. While it is low every output carries more current, which is the overshoot of VG.

Open. The wake-up row is still met, with 6.2 ns at typical and 8.4 ns at cold from the chain bench on the schematic. A capacitor from vp to VDD, more current in the rail diode, or a path that holds the output drains near their working level while EN is low would each shorten the dip.
