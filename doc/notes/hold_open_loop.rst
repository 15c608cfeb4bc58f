Hold bench taking its margin off the regulated level
====================================================

In about half of the hold runs the sink gate started near 0.73 V, VVSS collapsed to a few millivolts and was still rising at the end of the 60 us transient (tt, 0 C, sample 27: 71 mV). The butterflies of those samples were taken far below the level that their regulator holds.

Cause
-----

The bench set both nodes of every cell with ``.ic``, the low node at 0.4 V. The low node is tied to VVSS through the on pull-down, so the forced nodes held VVSS during the operating point and left the OTA open. Its output then went to one rail or the other, depending on the sign of the sample's offset.

Fix
---

Only the high node of each cell is set, so the operating point closes the loop and finds VVSS at its level. Each level is settled for 6 us from that point, and a sample whose VVSS moves by more than 0.5 mV between two 2 us windows is refused with an error. The bench prints the deep and light levels that each sample holds, which the offset rows read.
