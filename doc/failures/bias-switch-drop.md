# bias: mirror currents 20 % high from the series switches

The first cut sized each series PMOS switch at 1 um per 31 uA unit. At 1.2 V the switches dropped about 135 mV, so each mirror output PMOS sat at 0.16 to 0.23 V of VSD, and together with the rail nMOS ratio (drains at 0.41 V and 0.65 V) the replica currents came out 14 to 24 % high. The bias cell drew 2.36 mA and buffer26 ran at 3.5 mA per side.

The switches were made four times wider (about 30 mV drop), the rail nMOS went from 12.5 um to 10 um to take out the drain-voltage error, and the vb13 branch got a 21st unit because its output PMOS still has the least VSD. The replica currents are now within 6 % of their targets at typical.
