# chain: the power at typ read 40.03 mW in a 16 ns run

The chain bench's final run was cut from 23 ns to 16 ns, with EN falling at 14 ns, to save CPU time. At typ the power then read 40.03 mW against the limit of 40 mW, where the 23 ns run reads 39.67 mW (`signoff sim signoff/lo_doubler.toml chain --corner typ`, schematic leaves with the extracted core). Slow and fast read 0.2 to 0.3 mW more and cold 1.0 mW less than in the longer run.

Ten to twelve nanoseconds after EN rises, where the short run takes its reference window, the supply current has not settled, which fits the 5.2 ns thermal time constant of the HBTs. No run with self-heating off was made to confirm it. The short run also caps every wake-up figure near 12 ns, because the reference window ends 12 ns after EN rises.

Fixed by keeping the final run at 23 ns (EN at 2 ns, falling at 20 ns). The search runs stay at 2 ns from the operating point, read over their last 1 ns.
