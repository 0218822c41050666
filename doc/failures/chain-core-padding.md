# chain: 22 mV at the LO outputs at first integration

The first run of the whole chain at typical gave 22 mV per LO output at code 7, where each block bench had promised far more. Probing the chain at typical showed 75 mV at the buffer13 collectors, 66 mV at the gates, 74 mV at the signal ports and 3.8 mV at the core outputs. The core's triode switches load the collectors with about Ron/4, which the block benches had stood in for with 2 kohm. The core's output nodes also carried 151 fF of cap_cmim padding each, which, with the 95 fF input of buffer26, pulled the tank impedance down to a few tens of ohm. VG was 0.79 V, an overdrive of only 0.25 V.

Four changes brought the chain to 283 mV at code 4 with an image of -35.0 dB (chain bench, typ, schematic). The buffer13 divider capacitor went from 340 fF to 54 fF, so the base sees about 67 mV and the collector about 175 mV. The VG replica was narrowed from 5 um (2 fingers) to 2.5 um, which lifts VG to 0.918 V and the overdrive to about 0.38 V. The stronger drive alone, at the old VG, had taken the image to -27.7 dB, and the higher overdrive brought it back under -32 dB. The output padding was removed, and the tank was retuned to 0.62 nH.

Removing the padding breaks the rule that buffer26 holds under a fifth of the tank node's capacitance, and the mismatch run now shows it (see chain-phase-sigma).
