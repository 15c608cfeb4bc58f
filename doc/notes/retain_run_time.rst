Retention benches over their run-time budget
============================================

A retention bench of the whole macro ran for 12.0 minutes of one core at tt (retain_deep in ``signoff sim``, footer and regulator extracted, the machine otherwise lightly loaded), and 12.4 to 14.8 minutes in the CI sign-off run with eight runs sharing eight cores. CI must finish on a 2-core machine, so the ten retention runs may take about 60 to 70 core-minutes of the 200 that the whole sign-off may use, or 6 to 7 minutes each.

Cause
-----

The run clocked the macro through 92 cycles: reset, 16 writes, entry, exit and 16 reads, once for the checkerboard and once for its inverse. Each clock edge costs 60 to 70 accepted time points, because ngspice restarts from a 10 ps step at every corner of a source and then follows the switching of the decoder, the wordline, the bitlines and the sense amplifiers with steps of 50 to 80 ps. Each time point takes about 4.5 Newton iterations, and each iteration evaluates 3,314 PSP devices in about 16 ms. Device evaluation is more than 90% of the run, so a clock edge costs about 6.4 s. The operating point at the start takes 25 to 70 s, because direct Newton iteration fails and ngspice falls back to gmin stepping, and reading the kit's model libraries takes about 20 s. The two 210 us holds cost little (about 5 s each), because the clock is stopped and the step is capped at 1 us.

Attempts
--------

Times are single runs of ``signoff sim`` with the footer and regulator extracted, unless a short window is named. Short windows are plain ngspice runs of the deck that ``signoff sim`` writes, cut at 0.17 us (reset and six writes at tt), and give the transient iterations and time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Measured
     - Kept
   * - ``.save`` of only the vectors that the figures read
     - no measurable change
     - yes
   * - Six clock edges after the first edge after RET instead of eight
     - about 4% shorter
     - yes, then cut to five below
   * - ``trtol=15`` on the retention decks (earlier deck)
     - about 18% shorter, but retain_light at ss stopped with "timestep too small" at 61 ns
     - no
   * - ``reltol=1e-4``
     - about 1.7 times slower
     - no
   * - Fewer clock edges: no edges during reset, RET raised half a cycle before the fifteenth write so that the synchroniser's two edges carry the last two writes, the clock stopped on the fifth edge when RETAINED rises, no idle edge between the reads and the next writes or at the end. 80 edges instead of 92, and every write and read is kept
     - retain_deep tt 9 min 22 s (from 12 min 0 s), retain_light ss 10 min 14 s
     - yes
   * - Clock from PULSE sources, one per run of edges with its number of pulses, gated by a kit AND and an enable
     - stopped with "timestep too small" at 210.39 us (see pulse_clock_stop.rst)
     - no, the clock is a piecewise-linear source through a kit buffer
   * - Read matches counted in the control section instead of a behavioural source of 16 step functions
     - retain_deep tt 9 min 43 s, figures unchanged
     - yes, it keeps the step functions out of the circuit's equations
   * - ``vntol=1e-4``, short window
     - 3% fewer iterations
     - no
   * - ``itl4=25``, short window
     - no change, no time point is rejected for lack of convergence
     - no
   * - Source edges of 500 ps instead of 100 ps, short window
     - 10% fewer accepted points but 10% more iterations
     - no
   * - ``chgtol=1e-13``, short window
     - stopped with "timestep too small" at 120 ns
     - no
   * - ``method=trap`` on the retention decks
     - 19% fewer iterations in the short window, but retain_deep tt 9 min 14 s, only 5% shorter, and settle_us moved by 0.3 us
     - no
   * - Writes in the order even rows then odd rows, so that the data pins change twice a pass instead of on every write, 0.45 us window
     - 3% fewer iterations, no shorter
     - no, the toggling data pins make the harder write
   * - ``trtol=15`` on the retention decks
     - retain_deep tt 8 min 28 s, 10% shorter, settle_us 0.5 us lower, but retain_light ss stopped with "timestep too small" at 210.761 us as on the earlier deck
     - no

Starting from the stored state with ``uic`` was not tried. The regulator's bias node carries 1 nA into about 0.5 pF of mirror gates, so from a wrong start it settles with a time constant of about 20 us, and its operating values move with the corner. A ``uic`` start would need those values for each corner, or a quiet phase of about 100 us before the first write, to save the 25 to 70 s of the operating point.

Status
------

The budget is not met. With the kept changes the retention runs took these times, each a single ``signoff sim`` run with one other run beside it on the machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - retain_deep tt
     - 12 min 0 s
     - 9 min 22 s to 9 min 53 s (three runs)
   * - retain_deep ss
     -
     - 9 min 40 s
   * - retain_light tt
     -
     - 8 min 55 s
   * - retain_light ss
     -
     - 10 min 14 s and 10 min 46 s

Ten runs therefore come to about 95 to 100 core-minutes against the 60 to 70 budgeted. The 80 clock edges that the rows need (32 writes, 32 reads, three edges of each entry and five of each exit) cost about 6.4 s each, and only a looser step control brought that down, by about 10%, at the price of runs that stop at ss. The retention runs stay within the sign-off command's limit of 30 minutes per run (``minutes = 30`` in signoff/hushbank.toml), and the miss is listed in signoff/pending with the measured run times.

Profile of the 80-edge deck
---------------------------

A plain ngspice run of the retain_deep deck at tt, with ``rusage`` at each phase boundary, gave the split below. Two other runs shared the machine, so the times are about 1.4 times those of a quiet machine, and the iteration counts are the better measure. The deck holds 3,388 kit devices: 1,536 in the bitcells, 442 in the sequencer, 414 in the 23 input latches, 400 in the sense amplifiers, 112 in the columns, 75 in the regulator, 19 in the footer and clamp, 250 in the decoder and read timing, and 124 in the bench's own drivers and loads.

.. list-table::
   :header-rows: 1

   * - Phase
     - Accepted points
     - Rejected
     - Newton iterations
     - Time (s)
   * - reading the deck and the kit's models
     -
     -
     -
     - 9
   * - operating point (direct Newton, then gmin stepping)
     -
     -
     - 329
     - 50
   * - reset, 16 writes and entry (19 cycles)
     - 1,261
     - 214
     - 6,829
     - 167
   * - first hold
     - 220
     -
     - 494
     - 13
   * - exit and 16 reads (21 cycles)
     - 1,482
     - 434
     - 9,331
     - 220
   * - 16 writes and entry
     - 1,031
     - 218
     - 6,131
     - 142
   * - second hold
     - 224
     -
     - 485
     - 10
   * - exit and 16 reads
     - 1,424
     - 416
     - 9,006
     - 212

Device evaluation is 92% of the transient time. Each clock edge holds its steps at 40 to 90 ps for about 1.5 ns after the edge, which is truncation error control on the switching nodes, and then doubles the step up to the next edge. A read cycle takes 73 points and 6.3 iterations a point, a write cycle 65 points and 4.6 iterations. An iteration of the operating point costs about 150 ms against 22 ms in the transient, and the direct Newton solve never converges (also not with ``itl1=400``), so its first 100 iterations are wasted.

Further attempts
----------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Measured
     - Kept
   * - ``.option noopiter`` in every macro deck, so that the operating point goes straight to gmin stepping
     - 228 instead of 329 operating-point iterations at tt, the same transient to the iteration, errors 0 and the same VVSS peaks; access at tt 99 s (from 101 s), figures unchanged
     - yes
   * - ``gminfactor=100`` on top of ``noopiter``
     - 222 iterations instead of 228
     - no
   * - Operating point by a 20 us transient (``optran 0 0 0 200n 20u 0``)
     - stopped with "Transient op failed, timestep too small"
     - no
   * - Leakage bench with the cells set by ``.ic`` instead of 16 writes, five entry edges instead of seven, and no exit after the light window
     - 186 s at tt and 185 s at ff (from 433 s at tt, same machine load), 1,191 fewer points for the writes. The rows stay met, but the VDD current in the active state moved from 4.548 to 4.589 nA at tt and the VDDD current from 891 to 913 nA at ff, with the address and data pins held as the last write leaves them
     - no, until the cause of the shift is known (the sequencer's clocked state is the first suspect)

Status
------

The profile leaves no single large cost. The 80 clock edges take 88% of the run, at about 33 points and 170 Newton iterations an edge, and the tolerances that would lengthen the steps (``trtol``, ``chgtol``, ``method=trap``) either stop the run at ss or save under 10%. ``noopiter`` saves about 15 s a run at tt. The retention runs therefore still take about 9 to 10 minutes of one core alone at tt, against the 5 minutes aimed at.

Separate runs for each pattern
------------------------------

Each retention bench now writes, retains and reads back one pattern: retain_deep and retain_light the checkerboard, retain_deep_inverse and retain_light_inverse its inverse. The locked rows read the checkerboard's runs and the project's own rows hold the inverse's runs to the same limits. Each run has 40 clock edges instead of 80 and one 210 us hold. retain_deep_inverse at ss took 7.3 minutes and retain_light at tt 7.0 minutes, each with one or two other runs on the machine, and the same figures as before (settle_us 77.03 us at ss, 24.33 us at tt, no bit read wrong). In the CI run of 25cb43e the twenty runs took 6.6 to 11.6 minutes each, at most 39% of their time-out, and 179 core-minutes in all, so the split meets the half time-out but not the core-minute budget.

