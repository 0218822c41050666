# buffer26: collector loss through the dump transistors

A first one-sided trial fed the dump bases from their own diode replica with no other connection. The LO node then showed a parallel loss of 11 mS (91 ohm) at 26 GHz, because the dump transistors' Cbc fed the collector swing into a base node of several hundred ohms and the dump gm returned it as a real current.

The P and N dump bases now share the VBD net, which is a virtual ground for the differential swing, and the loss no longer appears. VBD must stay a common node of both sides for this reason.
