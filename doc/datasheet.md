# Hushbank datasheet

Written by scripts/datasheet.tcl from the sign-off runs hushbank (PASS), hb_footer (PASS), hb_regulator (PASS) and crossings (PASS) of signoff 1.6c in build/signoff, the model sweeps in build/model/sweeps and the layouts in build/layout.

Hushbank is a 256-bit six-transistor SRAM macro, 16 words of 16 bits, on IHP SG13G2 for the always-on domain of a wearable chip. It keeps its data through long sleeps at a fraction of its standby current. When you request retention, a footer switch releases the array's virtual ground (VVSS), a nanoamp regulator holds VVSS at a light (0.20 V) or a deep (0.40 V) level taken from the chip's always-on reference, and the precharge devices let the bitlines float. The raised VVSS back-biases the NMOS devices of every cell and lowers their drain voltage, so the cells leak far less while the data is kept.

## Features

- 16 words of 16 bits, one word per row, with a single read and write port on the rising edge of CLK (50 MHz nominal)
- two retention modes that you select with MODE: light, for short naps with a fast wake, and deep, for long sleeps
- array current in retention of 11.5% (deep) and 23.9% (light) of the unassisted standby current at ff, 1.32 V, 70 C
- regulator bias of 14.2 nA at tt, from a 1 nA reference current
- read access of 1.77 ns at ss, 1.08 V, 0 C, and the first valid read 109 ns after RET falls from deep retention, with the first rising edge of CLK 7 ns later. Each nanosecond more to that edge adds to it, up to one clock period
- a clamp that limits VVSS if the reference is lost high, so the data survives
- CLK may stop while RETAINED is high

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 50 MHz nominal. Accesses and the sequencer use its rising edge |
| RST_N | input | asynchronous reset, active low. The macro returns to the active state and keeps its data |
| EN, WE | input | access enable and write enable, taken at the rising edge of CLK. They must stay stable for at least 0.3 ns after it |
| A[3:0] | input | word address. It must stay stable for at least 0.3 ns after the rising edge of CLK |
| D[15:0] | input | write data. It must stay stable for at least 0.3 ns after the rising edge of CLK |
| Q[15:0] | output | read data, valid an access time after the rising edge |
| RET | input | retention request, asynchronous and synchronised inside |
| MODE | input | 1 selects deep retention and 0 light. It is sampled when entry starts |
| READY | output | high while accesses are accepted |
| RETAINED | output | high from the opening of the footer until exit starts |
| VREFL | analog | light retention level, 0.20 V from the always-on reference |
| VREFD | analog | deep retention level, 0.40 V from the always-on reference |
| IBIAS | analog | bias, 1 nA drawn out of the pin by the always-on reference |
| VDD | supply | cells, columns, footer and clamp. Its current is the array current |
| VDDR | supply | regulator. Its current carries the IBIAS current and is the regulator bias |
| VDDD | supply | sense amplifiers, row decoder, read timing and sequencer |
| VSS | ground | substrate and every ground |

VDD, VDDR and VDDD are one rail on the chip. They are separate pins so that the array current and the regulator bias can be measured apart.

The hold time applies with CLK driven by a kit sg13g2_buf_2 and every input by a sg13g2_buf_1, as in every bench. The input latches close an inverter delay after CLK rises, so a slower CLK edge lengthens the hold time.

## Operation

In the active state the footer holds VVSS at VSS, and you write and read words with EN, WE, A and D on the rising edge of CLK. Read data appears on Q within the access time.

To enter retention, you set MODE and raise RET. Entry starts at the first rising edge after the synchronised RET is high and no access is pending. READY falls on the third edge after RET rises. On the fifth the footer opens, the precharge turns off and RETAINED rises. VVSS then rises on the array's own leakage and the regulator's bleed until the regulator catches it at the level that MODE selected. You may stop CLK once RETAINED is high.

To leave retention, you restart CLK and lower RET. RETAINED falls and the footer closes on the third edge after RET falls, and READY rises on the fifth, once the bitlines are back at VDD. A reset in any state returns the macro to the active state without losing data.

## Operating conditions

The supply range is 1.08 to 1.32 V and the temperature range 0 to 70 C. The rows of the macro and of its drawn blocks are given at the corners of the table. Rows at further corners are given with those corners under Results.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss | slow | 1.08 V | 0 C | wcs (worst case for speed) |
| ff | fast | 1.32 V | 70 C | bcs (worst case for leakage) |
| sf | slow NMOS, fast PMOS | 1.08 V | 0 C | typical |
| fs | fast NMOS, slow PMOS | 1.08 V | 70 C | typical |

## Results

The tables give, for every row, the worst figure at each corner with its margin to the limit in parentheses. A negative margin is a miss. The figures come from the sign-off run hushbank in build/signoff, of which signoff's verdict is PASS. In its benches hb_footer and hb_regulator are simulated from their extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads. signoff calls these rows "met on the schematic" because the configuration is of kind models. A row with no figures was not measured in this run.

### Rows of the specification

| Row | Limit | Unit | tt | ss | ff | sf | fs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|
| retain_deep_tt: deep mode: checkerboard and inverse written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) |  |  |  |  | tt | met on the schematic |
| retain_light_tt: light mode: checkerboard and inverse written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) |  |  |  |  | tt | met on the schematic |
| settle_deep_tt: deep mode: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 69.4 (+131) |  |  |  |  | tt | met on the schematic |
| settle_light_tt: light mode: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 24.3 (+176) |  |  |  |  | tt | met on the schematic |
| retain_deep: deep mode: checkerboard and inverse written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt | met on the schematic |
| retain_light: light mode: checkerboard and inverse written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt | met on the schematic |
| settle_deep: deep mode: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 69.4 (+131) | 77 (+123) | 63.4 (+137) | 66.7 (+133) | 70.8 (+129) | ss | met on the schematic |
| settle_light: light mode: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 24.3 (+176) | 29.2 (+171) | 16.4 (+184) | 24.1 (+176) | 20.7 (+179) | ss | met on the schematic |
| access: read access from the clock edge to valid data, read current through the footer | at most 5 | ns |  | 1.77 (+3.23) |  |  |  | ss | met on the schematic |
| deep_current: deep-mode array current as a share of the unassisted standby current | at most 30 | % |  |  | 11.5 (+18.5) |  |  | ff | met on the schematic |
| light_current: light-mode array current as a share of the unassisted standby current | at most 60 | % |  |  | 23.9 (+36.1) |  |  | ff | met on the schematic |
| deep_total: deep-mode array current plus regulator bias as a share of the unassisted standby current | at most 80 | % |  |  | 20.2 (+59.8) |  |  | ff | met on the schematic |
| deep_current_stretch: deep-mode array current as a share of the unassisted standby current (stretch) | at most 15 | % |  |  | 11.5 (+3.49) |  |  | ff | met on the schematic (stretch) |
| bias: regulator bias current, the OTA and the sink's bleed, in retention | at most 20 | nA | 14.2 (+5.78) |  |  |  |  | tt | met on the schematic |
| bias_stretch: regulator bias current, the OTA and the sink's bleed, in retention (stretch) | at most 10 | nA | 14.2 (-4.22) |  |  |  |  | tt | missed on the schematic (stretch) |
| hold_margin: deep-mode hold static noise margin, cell and regulator offset drawn together, mean minus three sigma | at least 60 | mV | 282 (+222) | 234 (+174) | 310 (+250) | 266 (+206) | 189 (+129) | fs, 0 C | met on the schematic |
| pm_deep: regulator loop phase margin in deep mode, with the array's leakage as load | at least 45 | deg | 68.4 (+23.4) | 71.2 (+26.2) | 78.2 (+33.2) | 68.6 (+23.6) | 74.4 (+29.4) | tt | met on the schematic |
| pm_light: regulator loop phase margin in light mode, with the array's leakage as load | at least 45 | deg | 69.4 (+24.4) | 70.9 (+25.9) | 80.3 (+35.3) | 68.7 (+23.7) | 77.2 (+32.2) | sf | met on the schematic |
| startup_deep: regulator start-up in deep mode: time until the virtual ground stays within 15 mV of its level | at most 200 | us | 89.2 (+111) | 102 (+98) | 70.9 (+129) | 92.9 (+107) | 92 (+108) | ss | met on the schematic |
| startup_light: regulator start-up in light mode: time until the virtual ground stays within 15 mV of its level | at most 200 | us | 131 (+69.2) | 151 (+49.4) | 82.8 (+117) | 133 (+67.4) | 94.7 (+105) | ss | met on the schematic |
| wake: from the retention request's release to the first valid read data, deep mode, with the first rising edge of CLK 7 ns after RET falls | at most 200 | ns |  | 109 (+91) |  |  |  | ss | met on the schematic |
| model_deep_current: deep-mode array current of the real-number model against the transistors | at most 20 | % | 0.625 (+19.4) | 0.316 (+19.7) | 0.069 (+19.9) | 1.05 (+18.9) | 0.04 (+20) | sf | met on the schematic |
| sequencer_bench: self-checking sequencer bench around the macro model: failed checks | at most 0 |  | 0 (0) |  |  |  |  | tt | met |
| sequencer_reset: reset test in Icarus: outputs that are unknown after reset | at most 0 |  | 0 (0) |  |  |  |  | tt | met |
| sequencer_setup: worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | ns | 8.04 (+8.04) |  |  |  |  | tt | met |
| sequencer_hold: worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | ns | 0.118 (+0.118) |  |  |  |  | tt | met |
| sequencer_route: routing violations of the sequencer after detailed routing | at most 0 |  | 0 (0) |  |  |  |  | tt | met |

### The project's own rows

| Row | Limit | Unit | tt | ss | ff | sf | fs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|
| retain_deep_inverse: deep mode: inverse checkerboard written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt | met on the schematic |
| retain_light_inverse: light mode: inverse checkerboard written, retained, read back; bits read wrong | at most 0 | bits | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | tt | met on the schematic |
| settle_deep_inverse: deep mode, inverse checkerboard: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 69.4 (+131) | 77 (+123) | 63.4 (+137) | 66.7 (+133) | 70.8 (+129) | ss | met on the schematic |
| settle_light_inverse: light mode, inverse checkerboard: time from entry until the virtual ground stays within 15 mV of its level | at most 200 | us | 24.3 (+176) | 29.2 (+171) | 16.4 (+184) | 24.1 (+176) | 20.7 (+179) | ss | met on the schematic |
| sense_offset_sigma: input-referred offset of the sense amplifier, one sigma over mismatch samples | at most 40 | mV | 14.7 (+25.3) | 14.4 (+25.6) | 15.8 (+24.2) | 15.7 (+24.3) | 14.3 (+25.7) | ff | met on the schematic |
| sense_margin: bitline split of one mismatched cell at SAE, less the magnitude of the sense amplifier offset, in every sample | at least 100 | mV | 432 (+332) | 297 (+197) | 537 (+437) | 283 (+183) | 425 (+325) | sf, sample 22 | met on the schematic |
| offset_deep: deep-mode VVSS less its reference under mismatch, mean plus and minus three sigma | at least -15, at most 15 | mV | -8.99 (+6.01) | -9.07 (+5.93) | -9.62 (+5.38) | -8.88 (+6.12) | -9.38 (+5.62) | ff, 70 C | met on the schematic |
| offset_light: light-mode VVSS less its reference under mismatch, mean plus and minus three sigma | at least -15, at most 15 | mV | -8.48 (+6.52) | -8.63 (+6.37) | -8.41 (+6.59) | -8.65 (+6.35) | -8.38 (+6.62) | sf, 0 C | met on the schematic |
| read_margin: read static noise margin of a mismatched cell, wordline high and bitlines at VDD, mean less three sigma | at least 30 | mV | 108 (+77.8) | 135 (+105) | 65.4 (+35.4) | 134 (+104) | 74.1 (+44.1) | ff, 70 C | met on the schematic |
| model_deep_share: deep-mode array current as a share of unassisted, from the real-number model | at most 30 | % |  |  | 12.2 (+17.8) |  |  | ff | met on the schematic |
| startup_level_deep: deep mode: the larger distance of the two start-up copies from their reference over the last 20 us | at most 15 | mV | 1.2 (+13.8) | 1.02 (+14) | 2.62 (+12.4) | 0.992 (+14) | 2.17 (+12.8) | ff | met on the schematic |
| startup_level_light: light mode: the larger distance of the two start-up copies from their reference over the last 20 us | at most 15 | mV | 0.941 (+14.1) | 0.874 (+14.1) | 0.984 (+14) | 0.925 (+14.1) | 1.08 (+13.9) | fs | met on the schematic |
| pm_deep_mismatch: regulator loop phase margin in deep mode, with the array's leakage as load, under mismatch, mean less three sigma | at least 45 | deg | 64.8 (+19.8) |  |  | 64.5 (+19.5) |  | sf | met on the schematic |
| pm_light_mismatch: regulator loop phase margin in light mode, with the array's leakage as load, under mismatch, mean less three sigma | at least 45 | deg | 65.9 (+20.9) |  |  | 64.7 (+19.7) |  | sf | met on the schematic |

### Drawn blocks alone

The regulator and the footer with its clamp are signed off alone in their own configurations, on their extracted netlists.

| Block | Area | DRC | LVS | Verdict |
|---|---|---|---|---|
| hb_footer | 370 um2 | pass | pass | PASS |
| hb_regulator | 1677 um2 | pass | pass | PASS |

Rows of hb_footer (extracted layout):

| Row | Limit | Unit | tt | ss | ff | sf | fs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|
| footer_ron: footer on-resistance from VVSS to VSS with SLEEP low, at the read current of 16 cells | at most 60 | ohm | 28.9 (+31.1) | 45.4 (+14.6) | 23.9 (+36.1) | 39.5 (+20.5) | 38.7 (+21.3) | ss | met |
| footer_off: current into VVSS at the deep level with SLEEP high, footer and clamp together | at most 10 | nA | 0.0477 (+9.95) | 0.00262 (+10) | 1.3 (+8.7) | 0.00516 (+9.99) | 0.709 (+9.29) | ff | met |

Rows of hb_regulator (extracted layout):

| Row | Limit | Unit | tt | ss | ff | sf | fs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|
| loop_gain_deep: deep mode: loop gain at 10 mHz, regulator alone into the MIM load and 20 nA | at least 30 | dB | 72.2 (+42.2) | 73.5 (+43.5) | 55.2 (+25.2) | 74 (+44) | 63.8 (+33.8) | ff | met |
| loop_gain_light: light mode: loop gain at 10 mHz, regulator alone into the MIM load and 20 nA | at least 30 | dB | 69 (+39) | 70.1 (+40.1) | 52.5 (+22.5) | 70.5 (+40.5) | 61 (+31) | ff | met |
| phase_margin_deep: deep mode: phase margin at the loop's unity-gain frequency | at least 45 | degrees | 77.5 (+32.5) | 78.8 (+33.8) | 76.7 (+31.7) | 77.8 (+32.8) | 77.5 (+32.5) | ff | met |
| phase_margin_light: light mode: phase margin at the loop's unity-gain frequency | at least 45 | degrees | 77.7 (+32.7) | 78.9 (+33.9) | 76.8 (+31.8) | 78 (+33) | 77.7 (+32.7) | ff | met |

### Further corners

The configuration crossings holds the project's own rows at corners that the macro's configuration leaves out, and the rows of a bank of four arrays on one VVSS. Its figures come from the sign-off run crossings in build/signoff, of which signoff's verdict is PASS. In its benches hb_footer and hb_regulator are simulated from their extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads. Its further corners are these:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| sf_bcs | slow NMOS, fast PMOS | 1.08 V | 0 C | bcs (worst case for leakage) |
| tt_bcs | typical | 1.20 V | 27 C | bcs (worst case for leakage) |
| ss_bcs | slow | 1.08 V | 0 C | bcs (worst case for leakage) |
| ff_wcs | fast | 1.32 V | 70 C | wcs (worst case for speed) |
| fs_wcs | fast NMOS, slow PMOS | 1.08 V | 70 C | wcs (worst case for speed) |
| sf_wcs | slow NMOS, fast PMOS | 1.08 V | 0 C | wcs (worst case for speed) |
| fs_bcs | fast NMOS, slow PMOS | 1.08 V | 70 C | bcs (worst case for leakage) |
| tt_wcs | typical | 1.20 V | 27 C | wcs (worst case for speed) |
| tt_0c | typical | 1.20 V | 0 C | typical |
| ss_1v32_70c | slow | 1.32 V | 70 C | wcs (worst case for speed) |
| ff_1v08_70c | fast | 1.08 V | 70 C | bcs (worst case for leakage) |
| ff_1v32_0c | fast | 1.32 V | 0 C | bcs (worst case for leakage) |
| sf_1v32_0c | slow NMOS, fast PMOS | 1.32 V | 0 C | typical |
| fs_1v32_70c | fast NMOS, slow PMOS | 1.32 V | 70 C | typical |

Rows at sf_bcs, sf_wcs, tt_bcs, tt_wcs, ss_bcs, ff_wcs, fs_bcs and fs_wcs:

| Row | Limit | Unit | sf_bcs | sf_wcs | tt_bcs | tt_wcs | ss_bcs | ff_wcs | fs_bcs | fs_wcs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_deep_passives: deep-mode phase margin, array as load, process against the other passives | at least 45 | deg | 66.8 (+21.8) | 70 (+25) | 66.7 (+21.7) | 69.9 (+24.9) | 68.2 (+23.2) | 80.1 (+35.1) | 73.1 (+28.1) | 75.5 (+30.5) | tt_bcs | met on the schematic |
| pm_light_passives: light-mode phase margin, array as load, process against the other passives | at least 45 | deg | 67 (+22) | 70.1 (+25.1) | 67.8 (+22.8) | 70.8 (+25.8) | 67.8 (+22.8) | 81.9 (+36.9) | 76.1 (+31.1) | 78.2 (+33.2) | sf_bcs | met on the schematic |

Rows at sf_bcs and ss_bcs:

| Row | Limit | Unit | sf_bcs | ss_bcs | Worst at | Status |
|---|---|---|---|---|---|---|
| pm_deep_mismatch_passives: deep-mode phase margin, array as load, under mismatch with best-case passives, mean less three sigma | at least 45 | deg | 62.5 (+17.5) | 64.1 (+19.1) | sf_bcs | met on the schematic |
| pm_light_mismatch_passives: light-mode phase margin, array as load, under mismatch with best-case passives, mean less three sigma | at least 45 | deg | 62.7 (+17.7) | 63.6 (+18.6) | sf_bcs | met on the schematic |

Rows at tt, ss, ff, sf, fs, sf_bcs and ss_bcs:

| Row | Limit | Unit | tt | ss | ff | sf | fs | sf_bcs | ss_bcs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_deep_banks: deep-mode phase margin, four banks on one VVSS as load | at least 45 | deg | 53.5 (+8.47) | 55.9 (+10.9) | 77.8 (+32.8) | 51.7 (+6.73) | 71.4 (+26.4) | 49.4 (+4.35) | 51.5 (+6.49) | sf_bcs | met on the schematic |
| pm_light_banks: light-mode phase margin, four banks on one VVSS as load | at least 45 | deg | 58 (+13) | 55.2 (+10.2) | 80.8 (+35.8) | 52.2 (+7.18) | 77.4 (+32.4) | 49.8 (+4.77) | 50.7 (+5.66) | sf_bcs | met on the schematic |
| startup_banks_deep: deep-mode start-up of four banks on one VVSS: time until VVSS stays within 15 mV of its level | at most 200 | us | 112 (+88.5) | 111 (+89.1) | 63.9 (+136) | 104 (+96.2) | 85.7 (+114) | 96.9 (+103) | 97 (+103) | tt | met on the schematic |
| startup_banks_light: light-mode start-up of four banks on one VVSS: time until VVSS stays within 15 mV of its level | at most 200 | us | 143 (+57.3) | 159 (+41.3) | 101 (+99.1) | 143 (+56.9) | 109 (+91.4) | 132 (+67.7) | 136 (+63.7) | ss | met on the schematic |
| startup_banks_level_deep: deep-mode start-up of four banks: the larger distance of the two copies from their reference over the last 20 us | at most 15 | mV | 1.1 (+13.9) | 1.02 (+14) | 0.634 (+14.4) | 1 (+14) | 0.937 (+14.1) | 0.991 (+14) | 1.02 (+14) | tt | met on the schematic |
| startup_banks_level_light: light-mode start-up of four banks: the larger distance of the two copies from their reference over the last 20 us | at most 15 | mV | 0.733 (+14.3) | 1.04 (+14) | 0.165 (+14.8) | 0.925 (+14.1) | 0.325 (+14.7) | 0.92 (+14.1) | 0.901 (+14.1) | ss | met on the schematic |

Rows at ss_1v32_70c, ff_1v08_70c, ff_1v32_0c, sf_1v32_0c, fs_1v32_70c, ff_wcs and ss_bcs:

| Row | Limit | Unit | ss_1v32_70c | ff_1v08_70c | ff_1v32_0c | sf_1v32_0c | fs_1v32_70c | ff_wcs | ss_bcs | Worst at | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_deep_crossings: deep-mode phase margin, array as load, at the range crossings | at least 45 | deg | 71.1 (+26.1) | 77.6 (+32.6) | 67.4 (+22.4) | 68.4 (+23.4) | 75.1 (+30.1) | 80.1 (+35.1) | 68.2 (+23.2) | ff_1v32_0c | met on the schematic |
| pm_light_crossings: light-mode phase margin, array as load, at the range crossings | at least 45 | deg | 71.6 (+26.6) | 79.8 (+34.8) | 70.7 (+25.7) | 69 (+24) | 78.2 (+33.2) | 81.9 (+36.9) | 67.8 (+22.8) | ss_bcs | met on the schematic |
| footer_ron_crossings: footer on-resistance with SLEEP low at the read current of 16 cells, at the range crossings | at most 60 | ohm | 31.8 (+28.2) | 35.1 (+24.9) | 18.4 (+41.6) | 22.9 (+37.1) | 25.6 (+34.4) | 23.9 (+36.1) | 45.4 (+14.6) | ss_bcs | met on the schematic |
| footer_off_crossings: footer and clamp current into VVSS at the deep level with SLEEP high, at the range crossings | at most 10 | nA | 0.127 (+9.87) | 1.3 (+8.7) | 0.0444 (+9.96) | 0.00516 (+9.99) | 0.709 (+9.29) | 1.3 (+8.7) | 0.00262 (+10) | ff_1v08_70c | met on the schematic |

Rows at tt_0c:

| Row | Limit | Unit | tt_0c | Worst at | Status |
|---|---|---|---|---|---|
| bias_cold: regulator bias current, the OTA and the sink's bleed, in deep retention at tt, 0 C | at most 20 | nA | 14.2 (+5.79) | tt_0c | met on the schematic |

## Supply currents

The table gives the current that each supply draws in the active state and in both retention modes. The figures come from the leakage bench of the sign-off runs in build/signoff (ff and tt from hushbank, tt_0c from crossings). In these benches hb_footer and hb_regulator are simulated from their extracted layouts (capacitance only), and every other block from its schematic with estimated wire loads.

In the active state the footer is closed, so the VDD current there is the unassisted standby current. The regulator stays biased in the active state. The VDDR current carries the 1 nA drawn out of IBIAS, so it is the whole regulator bias, and in deep retention the sum of VDD and VDDR is the figure that the deep_total row compares with the unassisted current. The periphery on VDDD (sense amplifiers, row decoder, read timing and sequencer) is not gated in retention, and its current is counted in neither the array current nor the regulator bias.

| Corner | State | VDD, array (nA) | VDDR, regulator (nA) | VDD and VDDR (nA) | VDDD, periphery (nA) |
|---|---|---|---|---|---|
| ff, 1.32 V, 70 C | active (unassisted) | 169 | 16.2 | 185 | 891 |
| ff, 1.32 V, 70 C | deep retention | 19.4 | 14.6 | 34 | 930 |
| ff, 1.32 V, 70 C | light retention | 40.3 | 14.7 | 54.9 | 925 |
| tt, 1.20 V, 27 C | active (unassisted) | 4.55 | 15.8 | 20.3 | 26.3 |
| tt, 1.20 V, 27 C | deep retention | 0.498 | 14.2 | 14.7 | 27 |
| tt, 1.20 V, 27 C | light retention | 1.13 | 14.2 | 15.4 | 27 |
| tt_0c, 1.20 V, 0 C | active (unassisted) | 2.26 | 15.7 | 18 | 12.8 |
| tt_0c, 1.20 V, 0 C | deep retention | 0.2 | 14.2 | 14.4 | 13 |
| tt_0c, 1.20 V, 0 C | light retention | 0.539 | 14.2 | 14.8 | 13 |

## Retention

Figure 1 shows VVSS in the first retention window of the retention benches (retain_deep and retain_light), which write a checkerboard, hold RET high for 210 us, then read the data back. Time zero is the rising edge of RET. VVSS stays at VSS for the entry cycles, then rises once the footer opens. The settling figures count from RET rising until VVSS stays within 15 mV of its level.

![VVSS after RET rises, deep and light retention, every corner. Sign-off run hushbank (retain_deep and retain_light, settle0.txt), schematic with hb_footer and hb_regulator extracted.](datasheet/retention.png)

*Figure 1.* VVSS after RET rises, deep and light retention, every corner. Sign-off run hushbank (retain_deep and retain_light, settle0.txt), schematic with hb_footer and hb_regulator extracted.

## Regulator loop

Figures 2 and 3 give the regulator's loop gain, broken at its sense input, with the array in retention as its load. The phase margin rows above are measured from these curves at the unity-gain frequency.

![Loop gain and phase in deep mode, every corner. Stability bench of the hushbank configuration, records in build/signoff/hushbank/spec/stability, schematic with hb_footer and hb_regulator extracted.](datasheet/loop_deep.png)

*Figure 2.* Loop gain and phase in deep mode, every corner. Stability bench of the hushbank configuration, records in build/signoff/hushbank/spec/stability, schematic with hb_footer and hb_regulator extracted.

![Loop gain and phase in light mode, every corner. Stability bench of the hushbank configuration, records in build/signoff/hushbank/spec/stability, schematic with hb_footer and hb_regulator extracted.](datasheet/loop_light.png)

*Figure 3.* Loop gain and phase in light mode, every corner. Stability bench of the hushbank configuration, records in build/signoff/hushbank/spec/stability, schematic with hb_footer and hb_regulator extracted.

## Current against temperature (model)

The figures of this section come from the real-number model of the macro, not from a transistor simulation. Figure 4 gives the array current in both retention modes beside the unassisted standby current, and the regulator bias, from 0 to 70 C at ff.

![Array current and regulator bias against temperature at ff. Real-number model, sweeps in build/model/sweeps.](datasheet/temperature.png)

*Figure 4.* Array current and regulator bias against temperature at ff. Real-number model, sweeps in build/model/sweeps.

| Corner | Temperature | Unassisted (nA) | Deep array (nA) | Light array (nA) | Bias, deep (nA) | Deep share |
|---|---|---|---|---|---|---|
| tt | 0 C | 1.87 | 0.229 | 0.571 | 14.2 | 12.2% |
| tt | 70 C | 21.4 | 2.56 | 5.49 | 14.3 | 12% |
| ss | 0 C | 0.193 | 0.0207 | 0.0551 | 14.2 | 10.7% |
| ss | 70 C | 1.37 | 0.204 | 0.392 | 14.2 | 15% |
| ff | 0 C | 15.1 | 2.03 | 4.73 | 14.3 | 13.5% |
| ff | 70 C | 159 | 19.4 | 40.4 | 14.6 | 12.2% |
| sf | 0 C | 0.443 | 0.0782 | 0.154 | 14.2 | 17.7% |
| sf | 70 C | 5.97 | 1.35 | 2.09 | 14.3 | 22.6% |
| fs | 0 C | 2.96 | 0.269 | 0.722 | 14.2 | 9.08% |
| fs | 70 C | 50.2 | 4.94 | 11.5 | 14.2 | 9.85% |

A long deep retention on the model keeps every bit at every corner below.

| Corner | Model time | Bits read wrong | VVSS range (mV) | VVSS at the end (mV) | Mean array current (nA) |
|---|---|---|---|---|---|
| tt | 1 s | 0 | 100 to 398 | 398 | 0.512 |
| ss | 1 s | 0 | 93.1 to 398 | 398 | 0.0213 |
| ff | 1 s | 0 | 118 to 397 | 397 | 19.4 |
| sf | 1 s | 0 | 95.7 to 398 | 398 | 0.0782 |
| fs | 1 s | 0 | 101 to 398 | 398 | 4.94 |

## Comparison with the kit's SRAM macro

The kit's own single-port macro RM_IHPSG13_1P_256x16_c2_bm_bist holds 256 words of 16 bits (4096 bits). Its Liberty files give one standby figure for the whole macro, cell_leakage_power in nW, which is divided below by the nominal supply of each file and by the number of bits. Its access time is the A_CLK to A_DOUT cell_rise at the smallest input transition and load of its table. Hushbank's figures are the VDD currents of the leakage bench at ff, 1.32 V, 70 C divided by 256 bits, and the access row at ss, 1.08 V, 0 C. No corner of the kit's files matches Hushbank's, so compare the figures with their corners in mind.

| Macro | Corner | Standby current per bit | Access time |
|---|---|---|---|
| Hushbank, unassisted | ff, 1.32 V, 70 C | 659 pA | |
| Hushbank, light retention | ff, 1.32 V, 70 C | 157 pA | |
| Hushbank, deep retention | ff, 1.32 V, 70 C | 75.9 pA (133 pA with the regulator bias) | |
| Hushbank | ss, 1.08 V, 0 C | | 1.77 ns |
| RM_IHPSG13_1P_256x16_c2_bm_bist | typical, 1.20 V, 25 C | 10.1 pA | 2.98 ns |
| RM_IHPSG13_1P_256x16_c2_bm_bist | slow, 1.08 V, 125 C | 73.8 pA | 4.99 ns |
| RM_IHPSG13_1P_256x16_c2_bm_bist | fast, 1.32 V, -55 C | 21.7 pA | 1.83 ns |

Even in deep retention, Hushbank draws more per bit at its fast, hot corner than the kit's files give for their macro at any corner. The kit's files have no fast corner above room temperature, so part of that difference is the corner.

The regulator bias is shared by the whole bank, so its share per bit falls as the bank grows.

## Layout

The regulator and the footer with its clamp are drawn. The array and the periphery are schematic with estimated wire loads and have no layout yet.

![Layout of hb_regulator, 44.3 by 37.8 um, from build/layout/hb_regulator.gds.](datasheet/hb_regulator.png)

*Figure 5.* Layout of hb_regulator, 44.3 by 37.8 um, from build/layout/hb_regulator.gds.

![Layout of hb_footer, 29.1 by 12.7 um, from build/layout/hb_footer.gds.](datasheet/hb_footer.png)

*Figure 6.* Layout of hb_footer, 29.1 by 12.7 um, from build/layout/hb_footer.gds.
