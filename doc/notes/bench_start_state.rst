Macro benches that read what the latches already held
=====================================================

Every macro deck started each cell at the inverse of the retention benches' first write, whatever the bench itself wrote, and each sense latch at 0. In the access bench the measured row (row 15, written 0xFFFF) already held ones in every odd column, including the far column 15 that the bench times, so its write flipped nothing there. In the wake bench row 3 started at the value written to it. In the retention benches the last read before the second retention (row 15 of the checkerboard) was the same word as the first read after it (row 0 of the inverse), so that read compared against what the sense latches already held and could not fail on a cell that lost its data.

Cause
-----

One stored pattern served every deck, and the read order of the second pass repeated the first.

Fix
---

scripts/gen_benches.tcl now builds each deck's start state from its own accesses:

- every cell that the bench writes starts at the inverse of its first write, so that write must flip it;
- rows that the bench never writes hold the checkerboard;
- the sense latches start at the inverse of the first word read.

The generator replays the accesses and stops with an error if a read word does not differ in every bit from the word read before it. The second pass of a retention bench therefore reads rows 1 to 15 and then row 0. The access bench writes row 15 to 0xFFFF from 0x0000 and reads it in the next cycle (rising Q15), then writes row 0 to 0x0000 from 0xFFFF and reads it in the next cycle (falling Q15). The wake bench starts rows 3 and 5 at the inverse of their writes.
