# bias: a tapped-down VB26 did not make the buffer26 current track temperature

The gain of buffer26 follows Ic/VT, and its current is almost constant over temperature, so the gain is 7 dB lower at slow (85 C) than at fast (-40 C). A current that rises with temperature would cut that spread without costing power at typical. A trial took VB26 about 25 mV below a single replica instance at 0.78 mA, through a 0.4 kohm rppd that carried 40 uA from an nMOS mirror of IREF, so that buffer26 ran at exp(-25 mV/VT) times the replica's density.

A run of the buffer26_trim deck made directly in ngspice with this bias cell gave 4.27 mA per side at typical, 3.18 mA at slow, 5.22 mA at fast and 3.33 mA at cold, so the slow corner still had less current than the cold one, and the slow-to-fast spread at code 7 grew from 7.2 to 8.6 dB. Two effects cancelled the tap. The replica at 2.3 times the density of buffer26 drops about 13 mV more across its own emitter and base resistance, which acts as a tap upwards. The PMOS units of VB26 are left 0.14 V at cold and 0.22 V at slow, so the bias cell's current itself moves by about 17 % over the corners.

The trial was dropped, and the replica stays at the density of buffer26. A buffer26 current that tracks temperature needs a reference current that does so, and PMOS units with more headroom than VB26 leaves them at 1.08 V.
