Sense enable pulse after a write
================================

The access bench at ff, 1.32 V, 70 C printed access_ns = 100.8 ns, where ss gives 1.77 ns. The access row runs at ss only, so the bench had never run at ff before the input hold rows took it there. A rerun of the ff deck with the read timing nets saved showed the cause. After the write of row 15 at the edge at 50 ns, SAE pulsed from 60.57 to 60.74 ns, just after CLK fell, and Q15 rose at 60.77 ns, ten nanoseconds before the read edge at 70 ns. The read at 70 ns then found Q15 already high, and the access measure took the next rise of Q15, 100 ns later.

Cause
-----

SAE is the delayed wordline enable (wl_dly) gated by the complement of the latched WE. When CLK falls, the input latches open and the WE latch passes the next cycle's WE = 0 at once, while wl_dly is still high for the delay cell's time. For that overlap SAE fires on bitlines that still carry the written data, so Q takes the written word before the read edge. At ss the access row measures 1.77 ns, so Q does not move before the read edge there. The read timing nets were saved at ff only.

Fix
---

Not fixed yet. signoff/pending lists it as sense_enable_after_write. The read data is still right an access time after each read edge, and the hold rows of the access bench sample Q 14 ns after their read edges, so they are not affected. The fix has to keep SAE from firing once CLK falls, for example by gating it with the wordline enable as well, and it needs the access bench at every corner before it is trusted.
