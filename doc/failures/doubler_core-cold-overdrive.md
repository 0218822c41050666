# doubler_core: the replica's overdrive falls at cold

With a 4.5 um VG replica and sin quads 3.5 % narrower, a variant of the core_block deck run directly in ngspice gave an image ratio of -31.9 dB at cold against -40.0 dB at typical. Vov was 0.368 V at typical and 0.273 V at cold, g - 1 was +5.1 % at cold and the triode margin 23 mV.

The replica holds the current of one switch, so its overdrive falls where the mobility is highest. The switch nonlinearity that raises the sin output grows as the overdrive falls, and the fixed asymmetry could not follow it. A 3.0 um replica lifted Vov to 0.476 and 0.359 V, but the heavier port load cut the output to 4.0 mV per side and left g at -2.6 % at typical.

A 4.4 um replica of the switches' 0.25 um length with sin quads 5 % narrower gave g - 1 of -1.5 to +2.0 % and a triode margin of 50 mV at cold (core_block bench), with Vov 0.374 V at typical and 0.278 V at cold.

The fix keeps the replica at 0.13 um (w 5 um). Its threshold sits about 0.135 V above that of the 0.25 um switches at every corner, and its overdrive at 0.5 mA changes less with temperature. The switch overdrive is then 0.372, 0.370 and 0.369 V at typical, slow and fast and 0.306 V at cold. The core_block bench gives g - 1 of -1.92 to +0.64 % and a triode margin of at least 92 mV over the four corners.
