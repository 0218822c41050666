# chain: image ratio of -28.7 dB at slow

The chain at slow (ss, wcs passives and HBT, 1.08 V, 85 C) gave an image of -28.7 dB with a phase error of -4.2 deg and a gain error of 0.8 %, at trim code 7. At cold it gave -31.0 dB (-3.2 deg). Typical and fast meet the limit (-35.0 and -37.3 dB).

Probe runs at slow and code 7 with a narrower VG replica gave -30.5 dB at 2.0 um (VG 0.935 V) and -31.9 dB at 1.6 um (VG 0.962 V), but the LO amplitude fell from 285 mV to 227 mV and 190 mV. More switch overdrive makes the switches more linear and cuts the phase error, but it lowers the core's conversion gain, which buffer26 can't make up at slow.

Open. It belongs to the corner stage, together with the buffer26 gain and the trim range.
