# doubler_core: the replica's overdrive falls at cold

With a 4.5 um VG replica and sin quads 3.5 % narrower, a variant of the core_block deck run directly in ngspice gave an image ratio of -31.9 dB at cold against -40.0 dB at typical. Vov was 0.368 V at typical and 0.273 V at cold, g - 1 was +5.1 % at cold and the triode margin 23 mV.

The replica holds the current of one switch, so its overdrive falls where the mobility is highest. The switch nonlinearity that raises the sin output grows as the overdrive falls, and the fixed asymmetry could not follow it. A 3.0 um replica lifted Vov to 0.476 and 0.359 V, but the heavier port load cut the output to 4.0 mV per side and left g at -2.6 % at typical.

The fix is a 4.4 um replica with sin quads 5 % narrower. The core_block bench gives g - 1 of -1.48 to +1.98 % and a triode margin of at least 50 mV over the four corners, with Vov 0.374 V at typical and 0.278 V at cold.
