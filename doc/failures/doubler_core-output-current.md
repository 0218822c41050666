# doubler_core: the output current stays near 0.26 mA

The core's output current per side was to rise from 0.25 mA towards 0.5 mA. The final core gives 261 uA at typical and 198 to 309 uA over the corners (core_block bench, `signoff sim signoff/lo_doubler.toml core_block --corner C`).

For a switch in triode the short-circuit output current per side is 2·beta·a·A, and each signal port is loaded by 4·beta·Vov, so the output current is i_s·a/(2·Vov) for a signal port current i_s. With a close to A and the triode rule a + A/2 at most Vov - 50 mV, each signal port must take about four times the output current. buffer13 gives about 2.5 to 3 mA of 13 GHz current per side at 3.3 mA of bias and 70 mV at the base. Its collector also loses current to the inductor (Q 12) and to the transistor, about 80 ohm per side without the core.

Variants of the core_block deck were run directly in ngspice at typical. The per-side output into about 26 ohm is listed in the following table.

| variant | output per side |
|---|---|
| 4 um switches, Vov 0.43 V | 4.7 mV |
| 5 um switches, Vov 0.43 V | 4.2 mV |
| 6 um switches, Vov 0.35 V | 5.2 mV |
| 7.5 um switches, gate coupling 0.44 pF, Vov 0.39 V | 5.0 mV |
| 6 um switches, inductor Q 1000 (diagnostic only) | 7.7 mV |
| final, 6 um switches, neutralized buffer13, Vov 0.37 V | 6.7 mV |

Wider switches load the ports more than they add gain, and the 0.2 pF that holds the 39 GHz down lowers the inductor's parallel resistance. Open. The next buffer26 must be sized for about 5.8 mV per side at slow. A lower overdrive would raise the current roughly as 1/Vov. A 6.5 um replica (Vov 0.32 V at typical, 0.26 V at cold) gave 236 to 372 uA, but g rose to +2.8 % at cold, dtheta reached -1.36 deg at fast and the tank reached 31.2 ohm at slow, so it was not kept.
