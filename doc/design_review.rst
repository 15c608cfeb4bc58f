Design review
=============

The plan was reviewed twice before the circuits were drawn, each time by reading the requirement and the plan and working concrete cases by hand. No circuit was simulated in either review, so the estimates in the DR and SR cases are hand figures. The first cut of the macro, and later the macro as first signed off, were then reviewed by reading their netlists, benches and generators and by runs on copies of them, which gave the R cases, and so was the macro with the resized regulator (R16 to R19). The steps planned after it were reviewed by reading and hand arithmetic alone, which gave the N cases. The table keeps each case that held, the fix that went into the design, and the bench or run that covers it. The figures that the benches produce are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the sense amplifiers on VDD, their leakage is not reduced by VSS rising and adds to both the deep and the unassisted current, so deep mode lands near 40% of unassisted at ff, 1.32 V, 70 C. The pull-up leakage alone is a fifth of the cells' unassisted current.
     - high
     - The sense amplifiers, decoder, read timing and sequencer are on VDDD, so VDD carries only the cells, columns, footer and clamp. The pull-up is a thick-oxide device (0.30 x 0.40 um), which also meets the deep-mode stretch row.
     - leakage bench (deep_current, light_current, deep_total rows), which prints every supply's current. The planted fault with thin-oxide pull-ups at minimum size fails deep_current and the model's own estimate of it (model_deep_share)
   * - DR2
     - At entry the OTA has to lift the sink gate from 0 V through the Miller capacitor with a 2 nA tail, so VVSS overshoots by up to 0.2 V and settles close to 200 us after RET at ss and sf, 0 C. A light-mode start from the clamp level with the gate at 0 V takes longer still.
     - high
     - The sink gate has a floor from a diode-connected replica of the sink, a little below its bleed operating point. The bleed and the Miller capacitor are sized so that the gate follows VVSS during the rise.
     - retain_deep and retain_light (settle rows) and the startup bench at every corner, each printing vvss_peak_mv. startup starts from all nodes at 0 V and from VVSS at the clamp level with the sink gate at 0 V.
   * - DR3
     - A clocked wait for the regulator at 50 MHz through the whole retention makes each retention run take 15 to 80 minutes of one core.
     - high
     - The regulator stays biased whenever the macro is out of reset, so the footer opens two cycles after entry with no counted wait. The benches stop CLK while RETAINED is high and cap the time step at 1 us.
     - run time of each bench in the sign-off log, listed in the README
   * - DR4
     - A controller that gates CLK when READY falls freezes the sequencer before the footer opens, and the macro stays at full current.
     - medium
     - RETAINED is high from the footer opening until exit starts, and CLK may stop only while it is high. A reset with CLK stopped leaves the macro active with its data.
     - sequencer check on the RTL and the sequencer bench around the macro model (sequencer_bench row: clock gated on RETAINED, reset in every state with CLK stopped and running), whose planted fault raises RETAINED an edge before the footer opens. Retain and wake benches with CLK stopped in retention
   * - DR5
     - In light mode at sf, 0 C and ff, 70 C the OTA output cannot rise far enough to carry the sink's gate voltage at full leakage, so the output device leaves saturation and the loop gain collapses.
     - medium
     - The sink is wide enough that its current density stays at most one eighth of the input pair's at both corners.
     - stability (pm_light) and startup (startup_light) at every corner, retain_light rows
   * - DR6
     - A settling time counted from the footer opening hides the sequencer's own delay, and a hold shorter than the settling time plus 10 us does not show the extra retention.
     - medium
     - The settling time and the 210 us retention are both counted from RET rising at the macro pin.
     - retain_deep and retain_light
   * - SR1
     - Every read uses matched sense amplifiers, so a read margin that only a matched StrongARM resolves passes every row and fails on silicon.
     - medium
     - The bitline split at SAE is budgeted at five sigma of the sense amplifier offset, at every corner.
     - sense_offset bench (fixed-seed mismatch) and the bitline split printed by the access bench
   * - SR2
     - In deep mode the floating bitlines fall to VSS through the write drivers after the leakage average has been taken, and the pass gates of the high nodes then leak at full drain voltage.
     - medium
     - The write-driver sources are on VVSS, so a floating bitline never falls below the virtual ground. The leakage bench averages 150 us after entry and prints the bitline drift over its window.
     - leakage bench (bl_drift_deep_mv, bl_drift_light_mv)
   * - R1
     - The OTA's thick-oxide mirror loads (2 x 0.5 um) sit in weak inversion on 1 um2 each, so VVSS less its reference has a sigma of about 10 mV over 30 samples at tt, and about 30 mV at three sigma, twice the 15 mV band in which settling is judged.
     - high
     - The loads are 4 x 8 um in two fingers each and the input pair 0.6 x 24 um in two fingers, drawn common-centroid. The sink and its floor replica shrink to 2.5 um, so the sink gate sits above 0.15 V at ff and fs, 70 C, where the OTA output had left the loads' saturation and added 6 mV of systematic offset. The phase margin was rechecked on the extracted regulator.
     - hold bench (offset_deep and offset_light rows, 15 mV at three sigma over 30 samples, every corner at 0 and 70 C), stability bench (pm_deep, pm_light)
   * - R2
     - The start-up bench judged each copy against its own final average and took the peak of one copy only, so a regulator parked at the clamp level passed both start-up rows.
     - high
     - Each copy is judged against its own reference, the peak is taken over both copies (copy b from its first arrival near the level), and the final level error is a figure with its own rows. A regulator whose reference select is wired to the wrong levels is planted as a fault.
     - startup bench (startup_level_deep, startup_level_light rows), fault tests/faults/regulator_swapped_references.patch on startup_level_deep
   * - R3
     - The macro decks started every cell at the inverse of the retain benches' first write, so the access and wake benches measured cells that already held their data, and one read per retention compared against what the sense latches already held.
     - medium
     - Each bench starts from a state built from its own writes, and the reads are ordered so that every read word differs from the one before it in every bit.
     - access at ss (the far cell flipped in the cycle before each read), wake, retain_deep and retain_light (every read differs in every bit from the one before, which scripts/gen_benches.tcl checks as it writes the decks)
   * - R4
     - The sign-off run cost about 300 core-minutes, about 145 minutes on a 2-core machine, past CI's 120 minutes.
     - high
     - The hold bench sweeps its test cell with the array switched off, which halves its runs. The retention decks clock 80 edges instead of 92 and count their read matches in the control section, and a retention run takes 9 to 11 minutes of one core instead of 12 to 15. The total stands in signoff/pending while it is over 200 core-minutes.
     - the README's run-time table
   * - R5
     - The stability and start-up benches drove their logic pins through 10 kohm from ideal sources, and their operating points could land the matched array on its metastable point.
     - medium
     - The pins are driven by kit cells. The stability bench sets every cell node and the driven pin levels as node sets, so the operating point converges without gmin stepping, and it refuses an operating point that does not regulate or that draws crowbar current. The start-up benches drive the same pins through kit cells, with the powered-up copy's supply ramp in 20 steps and the clamp-level copy's high cell nodes held by .ic (doc/notes/metastable_power_up.rst).
     - stability and startup benches at every corner
   * - R6
     - No bench read a mismatched cell. A cell ratio of 1.5 at fs, 1.08 V, 70 C was estimated to leave 40 to 70 mV of read margin at 3.6 sigma.
     - medium
     - The hold bench takes the read butterfly of its mismatched cell (wordline high, bitlines at VDD, VVSS at 0 V) in the same runs.
     - hold bench (read_margin row, 30 mV at three sigma, every corner at 0 and 70 C)
   * - R7
     - The hold bench forced the cells' low nodes in its operating point, which held VVSS and left the OTA open, so in about half of the samples the sink gate started near 0.73 V and VVSS was still rising after 60 us.
     - high
     - Only the cells' high nodes are set, so the operating point closes the loop. The bench settles each level for 6 us, refuses a sample whose VVSS moves by more than 0.5 mV between two 2 us windows, and prints the level that it holds in deep and in light mode.
     - hold bench, every run
   * - R8
     - The StrongARM kicks its bitline inputs by about 117 mV at ss.
     - low
     - Not reduced. The offset search feeds the amplifier through a bitline-like 50 kohm and 40 fF, so the kick is part of the measured offset, and the sense rows now run at every corner.
     - sense_offset bench (sense_offset_sigma, sense_margin rows, every corner)
   * - R9
     - The extracted regulator kept 44.5 degrees of phase margin in deep mode at sf, 1.08 V, 0 C and 44.9 degrees at tt with best-case passives. Its single-row layout put 47 fF of wiring on the mirror node, and its margin rested on the 12 nA bleed, so four banks on one VVSS would have left about 36 degrees.
     - high
     - The Miller capacitor is 275 fF instead of 115 fF and the mirror loads 4 x 4 um, so the mirror pole sits at five to six times the crossover. The tail is 1.5 nA, so the slew from the clamp level stays at 5.5 mV/us (below the plan's 8 mV/us budget, which the settle and start-up rows cover), and the 11 nA bleed holds the second pole with four banks. The regulator is drawn folded (44 x 38 um), with 9.1 fF of wiring on the mirror node. doc/notes/regulator_margin.rst gives the estimate.
     - signoff/crossings.toml: stability at sf, tt and ss with best-case passives and at ff and fs with worst-case passives, stability_banks and startup_banks at every locked corner. signoff/hushbank.toml: pm_deep_mismatch and pm_light_mismatch (30 samples at tt and sf)
   * - R10
     - The periphery on VDDD is never gated, and at ff, 1.32 V, 70 C it draws 930 nA in deep retention against 41.5 nA for the array, so deep retention saves about 10% at the pins.
     - high
     - Not fixed yet: a gated periphery with its wordlines held is planned. Listed in signoff/pending.
     - none yet
   * - R11
     - The model's retention headroom is 0.0 in model/params/tt.txt, so a chip bench with a wrong VREFD or with VVSS at the clamp reads good data.
     - medium
     - Not fixed yet. Listed in signoff/pending.
     - none yet
   * - R12
     - The model's agreement row compares the model with the array sweep that it was fitted to, at the same corner, supply and temperature.
     - medium
     - Not fixed yet. Listed in signoff/pending.
     - none yet
   * - R13
     - At tt the regulator draws more than it saves: 0.93 nA of deep array current plus 14.7 nA of bias against 5.67 nA unassisted, and 15.8 nA in the active state as well.
     - medium
     - Partly fixed. The thick-oxide pull-up cuts the array current, but the bias stays at about 14 nA, because the four-bank phase margin and the start-up from the clamp level hold the bleed near 11 nA (doc/notes/stretch_rows.rst). The regulator still runs in the active state.
     - leakage bench at tt and ff (bias_na, i_vddr_unassisted_na is the current in the active state), and the README's current table at tt, ff and tt at 0 C
   * - R14
     - On a fresh clone ``make retain`` stopped after the netlists, because ``make sim`` did not build the layouts that the configuration simulates. CI never ran that command.
     - medium
     - ``make sim`` builds the netlists, the sequencer and both layouts. .ci/run starts ``make retain`` at its beginning in a clone of its own, which starts from nothing, and waits for it at the end, so that its failure fails CI without holding up the rest.
     - .ci/run
   * - R15
     - The stability bench refused an operating point only when the array drew over 1,000 nA, so a mismatch sample at sf, 1.08 V, 0 C with one metastable cell (131 nA) gave a phase margin of 73 degrees, measured on the wrong load.
     - medium
     - The bench prints the least split of every cell against the stored checkerboard and refuses a run below 0.9 times VDD less VVSS. Direct Newton had failed at the 1 nA IBIAS pin, the footer gate or a floating bitline, and gmin stepping then dropped the node sets, which left cells metastable. The operating points now start from node sets at the light-mode levels (every high node at the supply, VVSS at the light reference, the IBIAS pin 0.3 V below the supply, the footer gate at 0 V), and light mode is solved first, then deep mode after its pin's source is raised, so that both converge directly (doc/notes/metastable_power_up.rst). The checks read the operating point of each ac run itself.
     - stability bench with 30 mismatch samples at tt and sf (pm_deep_mismatch, pm_light_mismatch), stability_banks
   * - R16
     - The bias stretch row was judged out of reach with four banks on one VVSS, which no row of the specification asks for. With only the bleed at 5 nA the schematic regulator draws 8.2 nA at tt and keeps 56.6 to 61.6 degrees of phase margin with one bank.
     - medium
     - Not fixed yet. The bleed is to be sized for one bank, with the bias kept independent of the bank count (N4). bias_stretch_out_of_reach stays in signoff/pending.
     - none yet
   * - R17
     - The array's wire loads assume the thin-oxide cell pitch of 2.2 x 1.6 um, which the thick-oxide pull-ups no longer fit, so the wordline, bitline and VVSS loads are low by at least 28%.
     - low
     - Not fixed yet. The bitcell is to be drawn and tiled, and the loads taken from its extraction. Listed in signoff/pending.
     - none yet
   * - R18
     - signoff/crossings.toml ran five of the eight combinations of process and passives that the locked corners leave out (sf_wcs, fs_bcs and tt_wcs were missing), and the phase margin under mismatch and with four banks ran with typical passives only, although one bank has its least margin with best-case passives.
     - low
     - The three corners are added to the passive rows, the phase margin under mismatch is sampled 30 times at sf_bcs and ss_bcs (pm_deep_mismatch_passives, pm_light_mismatch_passives), and the four-bank rows run at sf_bcs and ss_bcs as well.
     - signoff/crossings.toml in CI, and doc/crossings.rst
   * - R19
     - The start-up bench stopped with "timestep too small" at ss with best-case passives, and one crossing without a figure left all four start-up rows "not measured" at every crossing on the crossings page. The start-up and hold benches refused a sample only above 1,000 nA of array current.
     - medium
     - The start-up benches drive DEEP, DEEP_N, SLEEP and PRE_N through kit cells and converge at every locked corner and crossing, ss with best-case passives among them (doc/notes/metastable_power_up.rst). They and the hold bench judge every cell against its stored data and print the least split: the start-up benches both copies at the end of each mode, the hold bench every cell and the cell under test at the end of each settling window (least_split_deep_mv, least_split_light_mv). The crossings page gives each row's least and greatest figure at every corner from the run's spec/values.csv, so a corner that stops no longer hides the others.
     - startup and startup_banks at every corner and crossing, hold with its samples, doc/crossings.rst
   * - R20
     - The datasheet gave a clamp level with the bias lost, no clock phase for the wake, and no hold time for the latched inputs.
     - medium
     - Corrected text, and a 0.3 ns hold time.
     - access, input_hold rows at ss and ff
   * - N5
     - CI's budget of 400 core-minutes and 60 minutes on 8 cores is twice the 200 core-minutes that let CI finish within its 120 minutes on a 2-core machine.
     - medium
     - The benches are cut without dropping a corner, sample or row (doc/notes/ci_run_time.rst). ci_run_time stays in signoff/pending with the core-minutes of each CI run until the simulations reach 200 core-minutes.
     - the README's run-time table, from a CI run on a clean clone
   * - N1
     - After a shutdown with the regulator's bias branch off, the bias line takes 40 to 70 us to return with one bank, so a retention entered as soon as READY rises settles late.
     - high
     - Not fixed yet. Shutdown is not built, and the fix (the master diode kept running, or a bias-ready count) goes in with it.
     - none yet
   * - N2
     - A shutdown bench cannot wait 15 to 20 ms for VVSS to float up at ss, 0 C, and at ff the matched cells collapse to their metastable point.
     - high
     - Not fixed yet. The wake and in-rush benches of shutdown are to start from a DC solution of the shutdown state on a mismatch sample.
     - none yet
   * - N3
     - The clamp is a diode-connected device with no control, so it cannot be opened in shutdown and holds VVSS near 0.6 V at ff.
     - medium
     - Not fixed yet. A thick-oxide switch in series with the clamp goes in with shutdown.
     - none yet
   * - N4
     - A bleed leg per bank would take the bias of four banks to about 23 nA at tt, over the specification's 20 nA.
     - medium
     - Not fixed yet. The bias is to stay independent of the bank count when the bleed is sized for one bank (R16).
     - none yet
