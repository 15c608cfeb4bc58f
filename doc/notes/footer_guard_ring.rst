Footer gates too close to their guard ring
==========================================

The first footer layout contacted its 16 gates only at the top, to leave the lower ends of the source strips free to run straight down into the guard ring. The kit's KLayout deck then found 16 errors of pSD.j and pSD.j1, one at the lower end of each gate, with about 0.22 um from gate to guard-ring pSD against the 0.40 um needed inside ThickGateOx.

Cause
-----

With the lower gate contact left out, the kit's Magic generator pulls its guard ring in to the poly end cap. That spacing suits a thin-oxide device but not the larger pSD-to-gate rule of a thick-oxide one.

Fix
---

The footer is drawn with gate contacts at both ends, which places the ring far enough out on every side. The source strips reach the ring through the VSS strap on Metal2, with a column of Via1 on each side of the ring. Both gate rows are also covered with a plain Metal2 bar, because the generator's via pads leave notches that fail M2.b where another wire joins them.
