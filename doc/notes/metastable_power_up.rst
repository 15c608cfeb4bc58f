Macro runs stopped with "timestep too small"
============================================

With the real regulator in place, the read access bench at ss and the deep retention bench at tt stopped between 20 and 35 ns with "Timestep too small". The node that ngspice blamed changed from run to run (vrefl, vrefd, the clock buffer), and tighter tolerances only moved the failure.

Cause
-----

The macro decks gave the cells no starting state. The simulated devices are matched, so the operating point put all 256 cells, and the set-reset latches of the 16 sense amplifiers, at their metastable points. The array then drew about 0.6 mA of crowbar current, and the cells fell out of balance together a few tens of nanoseconds later. That burst, not any one node, made the time step collapse.

Fix
---

scripts/gen_benches.tcl writes an ``.ic`` power-up state into every macro deck. Each cell that a bench writes starts at the inverse of its first write, and each sense latch at the inverse of the first word read (doc/notes/bench_start_state.rst). With it, the access deck at ss runs to the end with the default tolerances (access_ns 1.77 ns on the schematic, in a plain ngspice run of the deck that ``signoff sim`` had written).

The same cause showed in the hold bench at ff. Its operating point, started from nodesets, put every cell of the array at about 0.87 V and drew 0.3 mA, so the loop held VVSS at 442 mV instead of its level. The bench settles the loop in a transient from an ``.ic`` state and refuses to take a margin when the array draws more than 1 uA (doc/notes/hold_open_loop.rst has what its first ``.ic`` state got wrong).

The stability bench drives its logic pins through kit cells. Its operating point is started from node sets on every cell node (the high node at the supply, the low node at the deep level) and on the driven pins, so that it converges without gmin stepping, which would drop the node sets. It still refuses an operating point that does not regulate or that draws crowbar current. The section below gives the method that replaced these node sets.

The start-up bench kept its 10 kohm drivers for a while. With kit buffers its transient stopped with "timestep too small" on a buffer's internal node 2 to 3 us in, just after the ramp of the powered-up copy ends. A gmin of 1e-15 cured one run and not the next, and a larger itl4, a smaller abstol, trapezoidal integration and rshunt did not help. The same stop came back at ss with best-case passives, 1.5 us into the ramp on node deep_a, with the 10 kohm drivers too.

Two causes were found there. The copy that starts at the clamp level only node-set its cells, so Newton failed, and the gmin stepping that followed dropped the node sets and left every cell of that copy metastable (least split -640 mV in deep mode, 0 mV in light); their later fall stopped the run at 77.7 us. In the powered-up copy all 256 cells regenerate together between 1.4 and 2.0 us, and one 0.5 us step across that stopped the run at 1.47 us; a plain ngspice run of the deck reproduced it. The clamp-level copy now holds its cells' high nodes with ``.ic`` and node-sets their low nodes and the driven pins, and the supply ramp is written in 20 steps, each a breakpoint, so that the step is cut back before the cells regenerate. With these the start-up benches drive DEEP, DEEP_N, SLEEP and PRE_N through kit cells at every locked corner and at the seven crossings, ss with best-case passives among them. Both benches check every cell of both copies against its stored data at the end of each mode and refuse a run below 0.9 times VDD less VVSS, in place of the 1,000 nA guard.

Stability bench under mismatch
------------------------------

Node sets on every cell node were not enough under mismatch. At sf, 1.08 V, 0 C one sample of 30 settled with a metastable cell and the array drawing 131 nA, and its phase margin (73 degrees) was measured on that load. With the resized regulator, light-mode operating points at ss and sf with best-case passives fell on a 13 uA crowbar state. Direct Newton had failed to converge at the 1 nA IBIAS pin, at the footer's gate in one tt sample and at a floating bitline in one sf sample, and gmin stepping then dropped the node sets.

The bench first found its operating point in two steps. A 1 us transient with every cell's high node held by ``.ic`` settled VVSS, the IBIAS pin, the footer gate and the bitlines, and the node sets were then moved to those values before each ``ac`` run, with 500 Newton iterations allowed. Each run read the deck three times, and the transient's own operating point fell back to gmin stepping at ss and at ss with best-case passives.

The bench now starts both modes from one set of node sets at the light-mode levels: every cell's high node at the supply, VVSS at the light reference, DEEP low, the IBIAS pin 0.3 V below the supply, the footer gate at 0 V and the bitlines at the supply. The light-mode ``ac`` run converges directly from them. The deep mode is then set at the mode pin's source without a reset, and its operating point also converges directly from the same node sets, in about 34 Newton iterations each. The reverse order does not work, because a light-mode operating point started from deep-mode node sets falls back to gmin stepping. Node sets midway between the two levels and no node sets on the mode pins worked at tt, but one sf sample in six fell back to gmin stepping and left a cell off its data. The operating point is solved with reltol 1e-5, because at the default of 1e-3 it stopped up to 0.3 mV from its solution at VVSS, and up to 0.13 degrees of phase margin, depending on where Newton started.

The bench prints the least split of every cell against the stored checkerboard and refuses a run below 0.9 times VDD less VVSS. In 6 mismatch samples at tt and at sf, 4 at ss with best-case passives, the five locked corners and seven corners of signoff/crossings.toml, no run was refused and none used gmin stepping.
