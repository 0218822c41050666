# buffer13: the collector current falls at slow and cold

buffer13 draws 3.29 mA per transistor at typical but 2.46 mA at slow and 2.31 mA at cold (buffer13_block bench, `signoff sim signoff/lo_doubler.toml buffer13_block --corner C`). VB13 is 0.835 V at slow and 0.929 V at cold.

A DC operating point of the bias cell with one undriven buffer13, run directly in ngspice at each corner, shows the cause. The VB13 replica current is 0.618 mA at typical, 0.491 mA at slow and 0.418 mA at cold. At cold the drains of the PMOS units (MPOB13) sit at 1.010 V, 70 mV under the 1.08 V supply, so the units are deep in triode. The buffer follows the replica. The bias cell is outside this block.

Open. The core still meets its image and phase targets at both corners, but the drive and the core's output current are lowest at slow (198 uA per side).
