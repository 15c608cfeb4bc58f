Deep-mode current held up by the pull-ups
=========================================

A single bitcell with 0.15/0.20 um pull-ups was simulated at ff, 1.32 V, 70 C with VVSS forced by a source. Unassisted it drew 855 pA. With VVSS at 0.20 V it drew 389 pA and at 0.40 V it drew 298 pA, which is 35% of unassisted and above the 30% limit for deep mode before any column, footer or regulator current is added.

Cause
-----

Raising VVSS cuts the NMOS leakage by the body effect and the lower drain voltage, but the off pull-up still sees most of VDD across it, and its leakage does not fall with VVSS. At 0.20 um its leakage alone was close to a third of the unassisted figure.

Fix
---

The pull-up channel is 0.40 um, so its subthreshold slope and DIBL are those of a long device. The same single-cell run with 0.50 um gave about 20% of unassisted at 0.40 V. The array uses 0.40 um, which fits the 2.2 um cell pitch, and the deep_current row of the leakage bench checks the result on the whole array.

The pull-up was later made a thick-oxide device, 0.30 by 0.40 um, which meets the deep-mode stretch row (doc/notes/stretch_rows.rst).
