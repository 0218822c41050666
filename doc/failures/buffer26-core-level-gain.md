# buffer26: 32 dB at code 7 is short of the core's tank level

The first chain run of the resized core with the cascoded buffer26 (`signoff sim signoff/lo_doubler.toml chain --corner typ -j 1`, schematic) picked code 7 and gave 153 to 155 mV at the LO pins, against 250 to 350 mV. A 4 ns run of the same chain deck at code 7, made directly in ngspice with the tank nodes probed, read 5.1 mV peak per side at the core tank, so buffer26 gave 29.5 dB from the tank to the LO pin, in line with the 29.7 dB of buffer26_trim at code 7. At that tank level 300 mV needs 35.3 dB.

The core's output is the cause. It drives its tank with a fraction of a milliampere into at most 30 ohm per side, so the tank carries a few millivolts where the LO doubler architecture (section 4) plans about 15 mV. buffer26 was sized for a gain of about 20.

Scratch runs of the buffer26_trim deck made directly in ngspice, with a fixed collector voltage in place of the cascode, put the HBT transconductance at 26 GHz at 77 mS at typical, 59 mS at slow, 106 mS at fast and 78 mS at cold, about 0.6 of Ic/VT at every corner. Most of the slow-to-fast spread of the gain (5.2 of 7.2 dB) is therefore Ic/VT itself, with a nearly constant current over temperature. The HBT VCE between 0.3 and 1.0 V changed the transconductance by less than 0.3 dB.

The current per side was raised from 3.1 to 4.2 mA at typical, the load resistor lowered from 1.2 to 0.58 ohm, the cascode unit widened from 5 to 5.5 um so that the HBT VCE at cold stays near 0.28 V, and l26 retuned to 0.45 nH. buffer26_trim now gives 31.9 dB at code 7 and typical and 28.3 dB at slow, 2.1 and 2.3 dB more than before. The chain still picks code 7 and gives 189 to 192 mV at typical with 38.6 mW, and 95 to 97 mV at slow (`signoff sim signoff/lo_doubler.toml chain --corner typ -j 1` and `--corner slow`, schematic).

Open. The tank level falls as buffer26 takes more current, from 5.1 to about 4.8 mV at typical, because the input conductance of buffer26 loads the 30 ohm tank. 300 mV at code 4 would need about 38 dB at code 7 at typical and 41 dB at slow, which one stage cannot give within the 40 mW budget. Cross-coupled neutralization capacitors from each base to the opposite collector were tried in the same scratch deck. 15 fF per side raised the gain from the 30 ohm source to the LO pin by 0.9 dB at typical and 0.5 dB at slow, and lowered the input conductance to 5.7 mS, but cut the trim range at fast to about 6.4 dB, so they were not kept. The remaining routes are more core output current, or a second cascoded common-emitter stage, whose gain spread over the corners would add to that of the first.
