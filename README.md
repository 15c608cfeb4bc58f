# Hushbank

Hushbank is a 256-bit six-transistor SRAM macro (16 words of 16 bits) on IHP SG13G2 for the always-on domain of a wearable chip. It keeps its data through long sleeps at a fraction of its standby current. In retention a footer switch releases the array's virtual ground (VVSS), a nanoamp regulator holds VVSS at a light (0.20 V) or a deep (0.40 V) level from the chip's always-on reference, and the precharge devices let the bitlines float. Raising VVSS back-biases the NMOS devices of every cell and lowers their drain voltage, so the cells leak far less while the data is kept. Its main figure is the retention current at the fast corner, 1.32 V and 70 C.

```
            VDD                       VDDD                           VDDR
             |                          |                              |
   +---------+----------+     +---------+---------+         +----------+---------+
   | 16 x hb_column     |     | row decoder,      |  DEEP   | hb_regulator        |
   | precharge, writes  |<----| read timing       |-------->| 5T OTA, NMOS sink,  |<-- VREFL, VREFD
   +---------+----------+     | (kit cells)       |         | bleed, Miller cap,  |<-- IBIAS
             |                +---------+---------+         | gate floor          |
   +---------+----------+               |                    +----------+---------+
   | hb_array 16 x 16   |--WL[15:0]-----+                               |
   | hb_bitcell         |                                               |
   +----+----------+----+     +-------------------+                     |
        |          |          | hb_sequencer      |--SLEEP--+           |
    BL, BLB      VVSS --------|-------------------|---------|-----------+
        |          |          | RET, MODE, READY, |         |
   +----+-----+    |          | RETAINED          |   +-----+------+
   | 16 x     |    +----------|-------------------|---| hb_footer  |
   | hb_sense |-> Q[15:0]     +-------------------+   | and clamp  |
   +----------+                                       +-----+------+
                                                            |
                                                           VSS
```

## Results

Every figure below comes from the `signoff run` of CI on 8 cores, on a clean clone of commit 25cb43e. The regulator and the footer with its clamp are drawn, and every bench of the macro simulates them from their extracted layouts (capacitance only). The cells, columns, sense amplifiers and kit cells are simulated from their schematics, with estimated wire loads. signoff's table calls these rows "met on the schematic" because the configuration is of kind models. Worst means the worst corner of the row.

| Row | Limit | Result | Corner |
|---|---|---|---|
| bits read wrong after deep and light retention, checkerboard | 0 | 0 in both modes | all five |
| VVSS settled within 15 mV, from RET rising, deep | 200 us | 77.0 us | ss (worst) |
| VVSS settled within 15 mV, from RET rising, light | 200 us | 29.2 us | ss (worst) |
| VVSS settled, deep and light, typical | 200 us | 69.4 us and 24.3 us | tt |
| read access from CLK, through the footer | 5 ns | 1.77 ns | ss |
| deep-mode array current, share of unassisted | 30% | 11.5% (19.4 of 168.7 nA) | ff |
| light-mode array current, share of unassisted | 60% | 23.9% (40.3 nA) | ff |
| deep-mode array current plus regulator bias | 80% | 20.2% | ff |
| regulator bias | 20 nA | 14.2 nA | tt |
| deep hold margin, mean minus 3 sigma of 30 samples | 60 mV | 189 mV | fs, 0 C (worst) |
| regulator phase margin, deep and light, array as load | 45 degrees | 68.4 and 68.7 degrees | tt and sf (worst) |
| regulator start-up, deep and light | 200 us | 102 us and 150 us | ss (worst) |
| wake from deep retention to valid read data, with the first rising edge of CLK 7 ns after RET falls | 200 ns | 109 ns | ss |
| deep-mode array current, real-number model against transistors | 20% | 1.05% | sf (worst) |
| sequencer bench around the model, failed checks | 0 | 0 | once |
| sequencer setup and hold slack, routed, 5% derate | 0 ns | 8.04 ns and 0.118 ns | own slow and fast corners |

The checkerboard and its inverse are retained in separate runs, so that no run of a corner takes much over half of its time-out. The locked retention rows, whose wording names both patterns, read the checkerboard's runs, and the project's own rows below hold the inverse's runs to the same limits at every corner. Both patterns are written, retained and read back at every corner in every CI run.

The project's own rows in the same run:

| Row | Limit | Result | Corner |
|---|---|---|---|
| bits read wrong after deep and light retention, inverse checkerboard | 0 | 0 in both modes | all five |
| VVSS settled within 15 mV, from RET rising, inverse checkerboard, deep and light | 200 us | 77.0 us and 29.2 us | ss (worst) |
| VVSS less its reference, deep, mean and 3 sigma of 30 samples | within 15 mV | -9.6 mV | ff, 70 C (worst) |
| VVSS less its reference, light, mean and 3 sigma of 30 samples | within 15 mV | -8.6 mV | sf, 0 C (worst) |
| read margin of a mismatched cell, mean minus 3 sigma | 30 mV | 65.3 mV | ff, 70 C (worst) |
| phase margin under mismatch, deep and light, mean minus 3 sigma of 30 samples | 45 degrees | 64.5 and 64.7 degrees | sf (worst of tt and sf) |
| start-up level error, deep and light | 15 mV | 2.6 mV and 1.1 mV | ff and fs (worst) |
| deep-mode array current as a share of unassisted, from the model | 30% | 12.2% | ff |
| sense amplifier offset, sigma of 30 samples | 40 mV | 15.8 mV | ff (worst) |
| bitline split at SAE less the offset, every sample | 100 mV | 283 mV | sf (worst) |

The input hold rows came after that run. In the CI run of commit 9ff13bf on a clean clone, on the schematic, the access bench's hold case read both words back with no wrong bit at ss and ff, with the latest change of A, D, EN or WE 261 ps (ss) and 284 ps (ff) after the rising edge of CLK at the pins, within the stated 0.3 ns. In scratch copies of the deck with earlier changes, run with `signoff sim` on the schematic at ss and recorded in the message of commit 9ff13bf, inputs that changed up to 0.22 ns after the edge wrote wrong words and those from 0.23 ns on did not, so the stated hold time keeps about 0.07 ns of margin at ss.

The drawn blocks are signed off alone in their own configurations, with zero DRC errors and an LVS match, on the extracted netlist:

| Block | Row | Limit | Result | Corner |
|---|---|---|---|---|
| hb_footer (370 um2) | footer on-resistance at the read current of 16 cells | 60 ohm | 45.4 ohm | ss (worst) |
| hb_footer | footer and clamp current at 0.40 V, SLEEP high | 10 nA | 1.30 nA | ff (worst) |
| hb_regulator (44.3 x 37.8 um, 1677 um2) | loop gain alone into a MIM load and 20 nA, deep and light | 30 dB | 55.2 dB and 52.5 dB | ff (worst) |
| hb_regulator | phase margin alone, deep and light | 45 degrees | 76.7 and 76.8 degrees | ff (worst) |

The corners that the locked file leaves out are judged in signoff/crossings.toml, in the same CI run and with the same views:

| Row | Limit | Result | Corner |
|---|---|---|---|
| phase margin, deep and light, each process against the other passives (eight combinations) | 45 degrees | 66.7 and 67.0 degrees | tt and sf with best-case passives (worst) |
| phase margin under mismatch with best-case passives, deep and light, mean minus 3 sigma of 30 samples | 45 degrees | 62.5 and 62.7 degrees | sf with best-case passives (worst of sf and ss) |
| phase margin, deep and light, at the range crossings | 45 degrees | 67.4 and 67.8 degrees | ff, 1.32 V, 0 C and ss with best-case passives (worst) |
| phase margin, deep and light, four banks on one VVSS | 45 degrees | 49.4 and 49.8 degrees | sf with best-case passives (worst of seven corners) |
| start-up of four banks, deep and light | 200 us | 111 us and 158 us | tt and ss (worst) |
| start-up level error of four banks, deep and light | 15 mV | 1.1 mV and 1.0 mV | tt and ss (worst) |
| footer on-resistance and off current at the range crossings | 60 ohm and 10 nA | 45.4 ohm and 1.30 nA | ss with best-case passives, and ff at 1.08 V, 70 C (worst) |
| regulator bias at tt, 0 C | 20 nA | 14.2 nA | tt, 0 C |

`make rules` finds no LU.b violation and no metal space violation in either layout. Four planted faults are caught: the regulator's reference select wired to the wrong levels (startup_level_deep, 201 mV), RETAINED raised an edge before the footer opens (sequencer_bench, 23 failed checks), the bitcell pull-ups placed as thin-oxide devices at minimum size (deep_current 34.6% on the transistors and model_deep_share 35.9% on the model), and the footer's gate via left out (LVS of hb_footer). The deep-mode stretch row is met with thick-oxide pull-ups (11.5% against 15%). The bias stretch row is not (14.2 nA against 10 nA), because the four-bank phase margin and the start-up from the clamp level hold the bleed near 11 nA. doc/notes/stretch_rows.rst records the estimate and three attempts, and signoff/pending lists it. The four banks are one bank in full and the three beside it as a lumped transistor load, which gives the same phase margin within 0.01 degree and the same start-up within 0.1 us as four full banks at tt (doc/notes/four_bank_time_out.rst). Four banks at sf with best-case passives keep 4.4 degrees of phase margin over the limit, the least of any row of the regulator. doc/crossings.rst gives every row of both crossing configurations, with each row's figure at every corner. doc/datasheet.md gives every row at every corner with its margin, the supply currents and the model's currents against temperature. It was written from the CI run above and from `make model-sweeps`.

The access bench also prints the bitline split when SAE fires (1002 mV at ss) and the VVSS bounce during the read (17 mV at ss, budget 30 mV). The leakage bench prints the current of every supply and the bitline drift over its averaging window (under 1 mV in both modes at ff and tt). At ff, where only the hold rows run it, the access bench prints access_ns = 100.8 ns, because the sense enable pulses after a write and Q moves before the read edge (doc/notes/sense_enable_after_write.rst). No row judges the access time at ff, and signoff/pending lists the fault.

### Supply currents

The leakage bench prints the current of every supply in the active state (footer on, bitlines precharged) and in each retention mode. The table gives them at ff and tt from the CI run above, and at tt, 0 C from the same run of signoff/crossings.toml (regulator and footer extracted, the rest schematic). VDDR carries the regulator with the 1 nA that IBIAS draws. The periphery on VDDD is not gated in retention.

| Corner | State | VDD, array (nA) | VDDR, regulator (nA) | Array plus regulator (nA) | VDDD, periphery (nA) |
|---|---|---|---|---|---|
| ff, 1.32 V, 70 C | active | 168.7 | 16.2 | 184.9 | 891 |
| ff, 1.32 V, 70 C | deep | 19.4 | 14.6 | 34.0 | 930 |
| ff, 1.32 V, 70 C | light | 40.3 | 14.7 | 54.9 | 925 |
| tt, 1.20 V, 27 C | active | 4.55 | 15.8 | 20.3 | 26.3 |
| tt, 1.20 V, 27 C | deep | 0.50 | 14.2 | 14.7 | 27.0 |
| tt, 1.20 V, 27 C | light | 1.13 | 14.2 | 15.4 | 27.0 |
| tt, 1.20 V, 0 C | active | 2.26 | 15.7 | 18.0 | 12.8 |
| tt, 1.20 V, 0 C | deep | 0.20 | 14.2 | 14.4 | 13.0 |
| tt, 1.20 V, 0 C | light | 0.54 | 14.2 | 14.8 | 13.0 |

At ff the regulator saves far more than it costs. At tt and at 0 C the array leaks only a few nanoamps unassisted, so the regulator's 14 nA exceeds what it saves. Because the regulator also runs in the active state, retention still lowers VDD and VDDR together by a fifth to a quarter there. The bias is set by the bleed that the four-bank phase margin needs (doc/notes/stretch_rows.rst).

### Run times

Times are the wall-clock time of each run in the CI run of commit 25cb43e on a clean clone, read from its run folders, on an 8-core machine that ran nothing else. `make signoff` ran signoff/hushbank.toml on 8 cores and, beside it, signoff/crossings.toml, hb_footer.toml and hb_regulator.toml in turn on 2 cores, while `make retain` ran in its own clone. For the first 21 minutes eleven runs therefore shared the eight cores, which is why the first retention runs (the checkerboard's) took longer than the later ones (the inverse's). One ngspice run uses one thread.

| Configuration | Bench | Runs | Time per run | Core-minutes |
|---|---|---|---|---|
| hushbank | hold | 300 | 11 to 33 s | 81.7 |
| hushbank | retain_deep | 5 | 10.5 to 11.0 min | 53.8 |
| hushbank | retain_light | 5 | 9.6 to 11.6 min | 53.2 |
| hushbank | retain_deep_inverse | 5 | 7.1 to 7.7 min | 36.6 |
| hushbank | retain_light_inverse | 5 | 6.6 to 7.4 min | 35.3 |
| hushbank | sense_offset | 150 | 7 to 22 s | 27.0 |
| hushbank | leakage | 2 | 9.2 and 9.4 min | 18.6 |
| hushbank | planted faults (leakage, model, startup at five corners, sequencer_bench) | 8 | 1 s to 6.7 min | 18.3 |
| hushbank | model | 5 | 2.4 to 2.6 min | 12.3 |
| hushbank | stability | 65 | 6 to 8 s | 7.8 |
| hushbank | startup | 5 | 1.4 to 1.7 min | 7.5 |
| hushbank | wake, access | 2 | 2.5 and 2.4 min | 4.9 |
| hushbank | sequencer_flow, sequencer_bench, sequencer_reset | 3 | under 1 min | 0.9 |
| crossings | startup_banks | 7 | 2.2 to 3.3 min | 19.0 |
| crossings | stability | 73 | 7 to 21 s | 14.6 |
| crossings | leakage | 1 | 7.2 min | 7.2 |
| crossings | stability_banks | 7 | 8 to 12 s | 1.2 |
| crossings, hb_footer, hb_regulator | footer_switch, regulator_loop and the footer's fault | 18 | under 10 s | 0.6 |
| make retain | retain_deep and retain_deep_inverse at tt | 2 | 11.9 and 9.8 min | 21.7 |

The whole CI run took 50 minutes, the sign-off 49.5 of them (hushbank 43 minutes of rows and 7 of planted faults), and the simulations about 422 core-minutes: 400 in the sign-off and 22 in `make retain`. The longest run took 11.9 minutes, 40% of its 30-minute time-out. The total is still over the 200 core-minutes that let CI finish within its time on a 2-core machine, so ci_run_time stands in signoff/pending with it. doc/notes/ci_run_time.rst records each change and what it saved, and doc/notes/retain_run_time.rst what was tried on the retention runs.

The CI run of commit 9ff13bf, which adds the access bench at ff for the hold rows, took 64 minutes on the same kind of 8-core machine running nothing else, and its simulations about 527 core-minutes (502 in the sign-off, 25 in `make retain`). Its longest run, retain_deep at ss, took 15.6 minutes, 52% of its time-out. The benches it shares with the run of 25cb43e took a fifth to a third longer (hold 96 core-minutes against 82, the retention runs 230 against 179), and one stability run at tt took 9 s alone on that machine the same day, against 6 to 8 s under load in the run of 25cb43e, so most of the rise is the machine's speed. The access bench took 6.5 core-minutes at ss and ff.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 50 MHz nominal, rising edge |
| RST_N | input | asynchronous reset, active low. The macro goes to the active state and keeps its data |
| EN, WE | input | access enable and write enable, taken at the rising edge. They must stay stable for at least 0.3 ns after it |
| A[3:0], D[15:0] | input | word address and write data. They must stay stable for at least 0.3 ns after the rising edge of CLK |
| Q[15:0] | output | read data, valid an access time after the rising edge |
| RET | input | retention request, asynchronous, synchronised inside |
| MODE | input | 1 selects deep retention, 0 light, sampled when entry starts |
| READY | output | high while accesses are accepted |
| RETAINED | output | high from the footer opening until exit starts. CLK may stop only while it is high |
| VREFL, VREFD | analog input | light and deep levels, 0.20 V and 0.40 V |
| IBIAS | analog input | 1 nA drawn out of the pin by the always-on reference |
| VDD | supply | cells, columns, footer and clamp (the array current) |
| VDDR | supply | regulator. Its current, which includes the 1 nA that IBIAS draws, is the regulator bias |
| VDDD | supply | sense amplifiers, decoder, read timing and sequencer |
| VSS | ground | substrate and every ground |

The hold time applies with CLK driven by a kit sg13g2_buf_2 and every input by a sg13g2_buf_1, as in every bench. The input latches close an inverter delay after CLK rises, so a slower CLK edge lengthens the hold time.

## Operation

Entry starts at the first rising edge after the synchronised RET is high and no access is pending. READY falls on the third edge after RET rises, and on the fifth the footer opens, the precharge turns off and RETAINED rises. VVSS then rises on the array's own leakage and the bleed until the regulator catches it at the level that MODE selected. The controller may stop CLK once RETAINED is high.

Exit needs a running clock. RETAINED falls and the footer closes on the third edge after RET falls, and READY rises on the fifth, after the bitlines are back at VDD. The first read is taken on the sixth edge, so the wake lasts from RET falling to the first rising edge, plus five clock periods and the access time. A reset in any state returns the macro to the active state without losing data.

## Model

model/hb_macro_model.sv is a real-number SystemVerilog model of the whole macro for chip simulation. It has the macro's pins, with VREFL, VREFD, IBIAS and the three supplies as `real` inputs (volts and amperes) and the supply currents as `real` outputs I_VDD, I_VDDR and I_VDDD. It runs the sequencer's RTL, stores data, and writes and reads on the rising edge of CLK. Q goes unknown at a read edge and shows the word ACCESS_NS later (a module parameter, 5 ns by default, the specification's access time).

In retention the model integrates VVSS from the equations of the circuit, each taken as a table from block simulations at one corner:

| Block | What the model uses |
|---|---|
| array and columns | supply, VVSS and bitline currents over VVSS and the floating bitlines' voltage, a checkerboard stored |
| footer and clamp | current out of VVSS with SLEEP high, the driver's supply current, and the on-resistance |
| regulator | net sink current (sink less bleed) and bias against VVSS in each mode, the dominant pole and the Miller path's fast conductance of its admittance at the level |
| cells | the headroom (VDD less VVSS) at which the hold margin of a cell without mismatch vanishes |

The sink follows VVSS behind the loop's pole, slews once the input pair is driven past 2 n kT/q, and stops at its gate floor, so the model shows the rise of VVSS at entry, the catch at the level, the clamp ceiling without bias, and the discharge through the footer at wake. Where VDD less VVSS falls below the retention headroom every word becomes unknown, so a read returns X rather than good data.

You give the model its parameter file with `+hb_params=FILE` or the PARAMS parameter, and it stops with an error if the file is missing or lacks a table. model/params/tt.txt holds the typical corner at 1.20 V and 27 C, written by `make model-sweeps`. The bench `model` writes a file for each corner in its run folder. Compile with the RTL, for example:

```
iverilog -g2012 -o macro.vvp rtl/hb_sequencer.sv model/hb_macro_model.sv my_bench.sv
vvp -n macro.vvp +hb_params=model/params/tt.txt
```

The currents are those at the characterisation's supply and temperature, and the model says so once where VDD differs by more than 20 mV. I_VDDD is zero, because the periphery's leakage is not modelled, and no dynamic current of an access is modelled.

## Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, xschem, Magic, a Python with KLayout's module as `PYTHON_EXE`, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the sign-off command `signoff`, which judges every figure against the locked limits in signoff/hushbank.limits.toml. `signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` means the macro is signed off. `SIGNOFF OPEN` means that the rows listed in signoff/pending are still unmet or not built.

On a fresh machine, the first command below builds the netlists, the synthesised sequencer and the two drawn layouts, and runs a deep retention of the checkerboard and then of its inverse at the typical corner, printing their figures. The second runs the tests of the project's own scripts.

```
make retain
make test
```

Other runs are make targets as well:

| Target | What it runs |
|---|---|
| `make sim BENCH=access CORNER=ss` | one bench of signoff/hushbank.toml at one corner (tt, ss, ff, sf, fs) |
| `make build` | xschem netlists of the leaf cells and the synthesised sequencer, into build/ |
| `make layout` | the regulator and the footer with its clamp, drawn by their Magic scripts into build/layout/ |
| `make rules` | the project's own measure of two kit rules on the drawn layouts (LU.b and the space beside wide metal), failing on any violation |
| `make crossings` | `signoff run` on signoff/crossings.toml and crossings/crossings_heavy.toml into build/crossings/, then doc/crossings.rst from their spec tables (outside CI; `CORES=N` limits the cores) |
| `make generated` | rewrites spice/hb_array.spice and the generated benches from their Tcl generators |
| `make sequencer_reset`, `make sequencer_bench`, `make sequencer_flow` | the sequencer's reset test and its bench around the macro model in Icarus, and its OpenROAD flow |
| `make model-sweeps` | the model bench at every corner and at 0, 27, 50 and 70 C, then the model's currents against temperature in both modes and one second of deep retention at each corner, into build/model/sweeps/, and model/params/tt.txt (outside CI) |
| `make datasheet` | doc/datasheet.md and its plots in doc/datasheet/, written by scripts/datasheet.tcl from the sign-off runs, the model sweeps and the layouts in build/ |
| `make signoff` | `signoff run` on every configuration in signoff/, as CI does. On 8 cores or more, signoff/hushbank.toml runs on every core and the other configurations run one after another beside it on a quarter of the cores |

CI (.ci/run) installs what it needs and starts `make retain` in a clone of its own, which starts from nothing, so that it runs beside the rest. It then builds everything from source, runs `make test` and `make rules`, then `make signoff`, and at the end waits for `make retain`, whose failure fails CI.

The corners that the locked file leaves out are corners of two configurations of the project's own. signoff/crossings.toml holds the short benches: the regulator's stability with each process against the other passives (all eight combinations) and at the range crossings (such as ss at 1.32 V and 70 C, or ff at 1.08 V and 70 C), the phase margin under mismatch with best-case passives at sf and ss, four banks on one VVSS at the five locked corners and at sf and ss with best-case passives, the footer at the crossings, and the supply currents at tt, 0 C. It is signed off in CI with every other file in signoff/. crossings/crossings_heavy.toml holds the hold, sense offset and start-up benches with their mismatch samples at the range crossings. Those runs take hours of CPU, so that file is kept out of signoff/ and runs only under `make crossings`.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (hb_bitcell, hb_column, hb_sense, hb_regulator, hb_footer) |
| layout/ | Magic Tcl scripts that draw hb_regulator and hb_footer with the kit's device generators |
| spice/ | hb_array.spice (generated by scripts/gen_array.tcl) and the hand-written hb_macro.spice |
| rtl/ | hb_sequencer.sv |
| model/ | hb_macro_model.sv, the real-number model, and params/tt.txt, its typical parameters (generated by scripts/model_sweeps.tcl) |
| benches/ | one ngspice deck per bench, the sequencer's reset test and the model's deep-retention bench. The macro decks (the checkerboard and its inverse in separate retention decks) are generated by scripts/gen_benches.tcl, hold.sp, stability.sp, startup.sp, stability_banks.sp and startup_banks.sp by scripts/regulator_benches.tcl. footer_switch.sp and regulator_loop.sp are hand-written |
| scripts/ | Tcl run by make: netlisting, synthesis to SPICE through Yosys, bench generators, the model's characterisation and sweeps, the datasheet, and measurements |
| tests/ | tests of the project's scripts, with their inputs in tests/cases/, the sequencer's bench around the model (sequencer_bench.sv), and the planted faults in tests/faults/ |
| signoff/ | hushbank.toml (the macro), hb_regulator.toml and hb_footer.toml (the drawn blocks alone), crossings.toml (the corners that the locked file leaves out), the copy of the locked limits, and the pending list |
| crossings/ | crossings_heavy.toml, the heavy benches at the range crossings, run by `make crossings` outside CI |
| doc/ | datasheet.md with its plots in datasheet/ (generated by scripts/datasheet.tcl), design_review.rst, crossings.rst (generated by scripts/crossings.tcl) and notes/ with one note per design failure |
