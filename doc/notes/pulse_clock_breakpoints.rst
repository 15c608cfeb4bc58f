Pulse-source clock stopped after the retention hold
===================================================

A retention deck whose clock came from PULSE sources (one source per run of clock edges, each with its number of pulses, summed in series and gated by a kit AND) stopped with "timestep too small" on the fourth clock edge after exit, at 210.39 us into the deep retention run at tt. A shortened copy with an 80 us hold stopped the same way at ss, during the first write after the reads. Both runs blamed vrefl and gave up at a step of 1.25e-18 s, with every node of the macro quiet at the last accepted point.

Cause
-----

ngspice computes the next corner of a PULSE source from the time since its delay, folded by the period with a floor. Far from time zero that fold can land one period short, and the source then sets a breakpoint within about 1e-17 s of the current time. ngspice cuts the step to a tenth of the distance between breakpoints, which is below its smallest step. The same deck with the clock written as a piecewise-linear source ran past the exit. A short test circuit with the same sources did not fail, so the failure depends on the rounding of the exact time points and cannot be ruled out by a small run.

Fix
---

scripts/gen_benches.tcl writes the clock as a piecewise-linear source with only the edges that the bench needs, two edges a line, through a kit buffer. Every time point is printed to ten significant digits in nanoseconds (see pwl_rounding.rst). Do not use PULSE sources in a deck that runs past about 100 us.
