Hold margin read low on a coarse sweep
======================================

The hold bench swept each inverter of the cell under test in 0.02 V steps and took the largest square between the two curves by linear interpolation. On the same mismatch samples, a sweep in 1 mV steps gives a hold margin up to 8.5 mV higher and a read margin up to 1.9 mV higher. The error depends on where the grid points fall on the steep part of the hold curve, so it varies from sample to sample and widens the spread that the three-sigma rows see.

Cause
-----

In hold the cell's supply is VDD less the deep level (about 0.8 V), and the transfer curve falls through most of that range within a few tens of millivolts. A 0.02 V grid puts one or two points on that fall, and a straight line between them cuts the corner of the curve, which shrinks the square. A cubic through the same points was still off by up to 15 mV at 0.04 V steps.

Fix
---

The sweeps now run on the cell under test alone, after the deck is read again with only that cell, so each point costs a fraction of a millisecond and the step is 1 mV. The full circuit swept at 2 mV on samples 1 and 2 at tt, 0 C gave 322.65 and 309.15 mV against 322.66 and 309.22 mV from the new bench. The mismatch of the cell under test is the same in both readings of the deck (its devices' w and delvto were compared).
