# doubler_core: triode quads load the 13 GHz ports

With 4 um switches (ng 2) the collectors fell from 275 mV to 84 mV and the output was 1.2 mV per side. The switches stay on over the whole cycle, so each quad puts two paths of 2 Ron between its signal ports and every port sees about Ron/4 to a virtual ground. At 4 um that is 65 ohm against the 150 ohm source.

The output resistance of the core is the same Ron/4, so a light port load and a loaded tank Q of 2 cannot both be had. Widths from 0.5 to 4 um were run. The switches were set to 2 um, where the image ratio stays near -40 dB and the loaded Q is 3.3. The output (12.6 mV per side), the gate and signal peaks and the loaded Q stay short of their targets with the 150 ohm stand-in. In the chain the same loading held the buffer13 collectors to 75 mV until the drive was raised (see chain-core-padding), and it still holds them to about 176 mV against 250 to 300 mV (see buffer13-core-load).
