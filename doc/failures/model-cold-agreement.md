# model: 0.67 dB from the chain at cold

The first complete model bench agreed with the transistor chain within 0.24 dB at typ and 0.28 dB at slow, but gave 219.5 mV against 203.6 mV at cold (0.67 dB), all at code 7 (`signoff sim signoff/lo_doubler.toml model --corner typ,slow,fast,cold -j 4`, extracted core). A chain run at cold with the tank and collector nodes saved split the error in two parts.

| part | block fit | chain | error |
|---|---|---|---|
| tank level at code 7 (mV) | 5.29 | 5.13 | 0.27 dB |
| buffer26 gain, tank to LO pin | 41.5 (AC) | 39.7 | 0.39 dB |

The tank part came from the length of the front-end run. Its collector swing still fell by about 0.5 % per nanosecond at 3 ns, and the chain's amplitude is read over 2 to 4 ns. The front-end run now lasts 4 ns, as the chain's search runs do.

The gain part came from the bench's supply. The chain draws about 28 mA through the two bondwires of the supply network (1 ohm together), so the chip sees about 30 mV less than the corner's supply, while the block runs are fed directly. buffer26's AC gain at code 7 and cold is 39.7 at 1.05 V against 41.5 at 1.08 V, the chain's figure exactly. The model now scales buffer26's gain with its own VDD pin by supply_gain, fitted from a second AC run at 50 mV less, and it draws its supply current through the same bondwires in the fixture. A transient of buffer26 alone at code 7 showed 0.1 to 2.5 % of compression at the four corners, which the model now takes as a_sat.

With the three changes the agreement is 0.06 dB at typ and 0.16 dB at cold (same command, `--corner cold,typ`).
