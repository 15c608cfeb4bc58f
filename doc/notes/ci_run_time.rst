CI run time
===========

Two CI runs on clean clones, alone on an 8-core machine, took 119 and 133 minutes and failed: the four-bank stability bench at ss ran into signoff's 30-minute time-out, and the four-bank start-up bench took up to 87% of its time-out. A CI run that passes 120 minutes does not land, and a CI machine may have as few as 2 cores. CI must finish within 60 minutes on 8 cores, its simulations within 400 core-minutes, and every run within half of its time-out.

Cause
-----

The simulations cost about 700 core-minutes (read from the run folders of the first of those runs). Most of it went to a few benches with many runs or long runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - hold
     - 300
     - 169
   * - retain_deep and retain_light
     - 10
     - 202
   * - startup_banks
     - 5
     - 115
   * - sense_offset
     - 150
     - 74
   * - stability_banks
     - 5
     - 36
   * - stability
     - 65
     - 30
   * - startup
     - 10
     - 26
   * - leakage
     - 3
     - 25

``make retain`` ran first and alone for 14 minutes while the rest of CI waited.

What was changed
----------------

Each change was measured on single runs at one corner, one or two runs at a time, with other work on the machine, so the times compare before and after on the same machine load and are not the times of a quiet CI run. No corner, sample, temperature, write, read or row was dropped.

.. list-table::
   :header-rows: 1

   * - Change
     - Before
     - After
   * - ``make retain`` runs in a clone of its own, started at the beginning of .ci/run and waited for at the end, so that it still starts from nothing and its failure still fails CI
     - 14 minutes of CI alone before the build
     - beside the build, tests and sign-off
   * - Four banks: the three banks beside the first are lumped transistor loads (doc/notes/four_bank_time_out.rst)
     - stability_banks 105 s at tt and past 30 minutes at ss, startup_banks 1,176 s at tt
     - stability_banks 15 to 43 s, startup_banks 93 to 116 s at every locked corner
   * - Hold: node sets on VVSS, the bias pin, the footer gate and the mode pins let the operating point converge without gmin stepping (each Newton iteration pays about 40 ms for the 289 ``.ic`` nodes), light mode reads the deck again with its own node sets, and the butterflies are swept on the cell under test alone in 1 mV steps (doc/notes/hold_sweep_grid.rst)
     - 27 to 29 s at tt, 0 C, 24.8 s at ff, 70 C
     - 13.3 to 13.6 s at tt, 0 C, 12.6 s at ff, 70 C
   * - Sense offset: the search probes zero, steps out from 16 mV, doubling, until the decision flips, then halves to 0.25 mV, and a probe ends at 2.5 ns once the latch has set or reset
     - 15 transients, 19.6 to 22.2 s at tt
     - 9 to 11 transients, 9.3 to 9.7 s at tt, offsets within 0.09 mV of the old search on 6 samples at tt and 6 at ff
   * - Start-up: kit cells drive the logic pins, the clamp-level copy holds its cells' high nodes by ``.ic``, and node sets on the driven pins and low cell nodes let Newton converge in about 21 iterations
     - 105 s at tt with 10 kohm drivers
     - 106 s at tt with kit cells, and ss with best-case passives now converges
   * - Retention: ``noopiter`` skips the direct Newton attempt of the macro decks' operating point, which never converged
     - 329 operating-point iterations at tt
     - 228, about 15 s a run
   * - Retention: the checkerboard and its inverse are retained in separate runs (retain_deep and retain_deep_inverse, retain_light and retain_light_inverse), with the project's own rows holding the inverse to the locked limits
     - one run of 80 clock edges, 9 to 10 minutes of one core alone at tt
     - two runs of 40 edges each. retain_deep_inverse at ss took 7.3 minutes with five other runs on the machine
   * - Stability: both modes start from one set of node sets at the light-mode levels, light mode is solved first and deep mode after its pin's source is raised, with no held transient and no reset, and the operating point is solved with reltol 1e-5 (doc/notes/metastable_power_up.rst)
     - 14 s at tt alone, 48 s at ss and 39 to 50 s at ss with best-case passives (gmin stepping in the held transient), 498 s for four full banks at ss with best-case passives
     - 7 s at tt alone, 8 s at ss, 14 s for 4 samples at ss with best-case passives, 8 to 12 s for the lumped four banks
   * - make signoff runs signoff/hushbank.toml on every core and the other configurations one after another beside it on a quarter of the cores
     - the configurations in turn, each configuration's last runs leaving cores idle
     - the three smaller configurations finished 26 minutes into the sign-off, beside the macro's

The attempts that did not work are in doc/notes/retain_run_time.rst (retention and leakage) and in the notes named above.

Status
------

The CI run of commit 25cb43e on a clean clone, on an 8-core machine that ran nothing else, took 50 minutes and ended SIGNOFF PASS on all four configurations. Its simulations took about 422 core-minutes (400 in the sign-off, 22 in ``make retain``), and its longest run 11.9 minutes, 40% of the 30-minute time-out. The README's run-time table gives every bench.

The hold margin rose by up to 7 mV on the same samples, because the old 0.02 V sweep read it low (doc/notes/hold_sweep_grid.rst), and the light-mode phase margin moved by up to 0.13 degrees at ss, because the old operating point stopped short of its solution at the default reltol. No other figure moved by more than its resolution.

The retention runs take 179 of the 422 core-minutes, and their clock edges set their cost. The leakage bench could start from the stored data set by ``.ic`` instead of 16 writes, which cut its run from 433 s to 186 s at tt, but the active-state currents moved by 0.9% at tt and VDDD by 2.4% at ff, and the cause is not known yet, so the bench still writes its data. ci_run_time stays in signoff/pending until the simulations reach 200 core-minutes.
