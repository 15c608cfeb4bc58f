Pulse-source clock stopped after the retention hold
===================================================

A retention deck whose clock came from PULSE sources (one source per run of clock edges, each with its number of pulses, summed in series and gated by a kit AND with a clock enable) stopped with "timestep too small" on the fourth clock edge after exit, at 210.39 us into the deep retention run at tt. A shortened copy with an 80 us hold and trapezoidal integration stopped the same way at ss, during the first write after the reads. Both runs blamed vrefl and gave up at a step of 1.25e-18 s. In a plain ngspice run of the tt deck every node of the macro was quiet at the last accepted point, and ngspice spent 1,010 Newton iterations on the point that failed.

Cause
-----

Not found. The failure is a Newton iteration that does not converge even at steps of a few femtoseconds, on a circuit that is not switching. The same deck with the clock written as a piecewise-linear source, and nothing else changed, ran past the exit at tt, and the piecewise-linear decks have since run to the end at tt and ss in both modes. The same signature (vrefl, 1.25e-18 s) came back with the piecewise-linear clock when ``trtol=15`` was set on the retention decks: retain_light at ss stopped at 210.761 us, during the first write of the second pass. The failure therefore depends on the exact sequence of time steps, and a pass at one corner says little about the others. ngspice's smallest step is 1e-11 of the maximum step, 1e-17 s with the 1 us cap of these decks.

Fix
---

scripts/gen_benches.tcl writes the clock as a piecewise-linear source with only the edges that the bench needs, two edges a line, through a kit buffer, and the retention decks keep the default step control. Every time point is printed to ten significant digits in nanoseconds (see pwl_rounding.rst). A deck whose stimulus or solver options change must be run at every corner before it is trusted.
