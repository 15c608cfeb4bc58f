Stretch rows
============

The stretch rows ask for deep-mode array current at most 15% of unassisted at ff, 1.32 V, 70 C, and regulator bias at most 10 nA at tt. The deep-mode row is met with thick-oxide pull-ups. The bias row is missed, and the reason is set out below.

Deep-mode array current
-----------------------

In deep retention the off pull-up carries most of a cell's leakage, because VSS rising shortens its drain-source voltage only from VDD to VDD less VVSS. Three attempts with thin-oxide pull-ups were run on copies of the tree against the first regulator, each with the extracted regulator and footer:

1. Pull-ups at 0.80 um instead of 0.40 um. The leakage bench at ff gave 15.8% (29.1 of 184.4 nA).
2. Pull-ups at 1.20 um with the bleed halved. The leakage bench gave 14.4% at ff, but the phase margin fell to 34.5 degrees at sf.
3. Pull-ups at 1.20 um with the bleed as it was. The phase margin was 42.4 degrees at sf, and the start-up bench at ss stopped with "timestep too small".

A longer thin-oxide pull-up adds its gate to every storage node, and the low node follows VVSS through the on pull-down, so each cell adds about Cox W L to VVSS. At 2.0 um that is about 0.8 pF over 256 cells, more than the 0.70 pF that VVSS has without it, so the second pole of the regulator would halve. A 2.0 um pull-up gave 13.5% at ff (29 of 190 nA, leakage bench, old regulator) and was not kept for that reason.

The design uses a thick-oxide pull-up, 0.30 x 0.40 um. Its gate area is 0.12 um2 on the thicker oxide, so the storage nodes carry about what the 0.15 x 0.40 um thin-oxide device gave them, and its threshold is far higher. The leakage bench at ff gave 11.5% (19.4 of 168.7 nA, schematic regulator and footer). With it the write at ss, 1.08 V, 0 C passed (retain_deep at ss, 0 bits wrong, settled in 74 us), and eight mismatch samples of the hold bench at sf and ff, 0 and 70 C, gave hold margins of 278 to 363 mV and read margins of 88 to 213 mV. The figures of the sign-off run are in the README.

Regulator bias
--------------

The bias is the IBIAS branch (1 nA), the OTA tail, the floor feed (0.5 nA) and the bleed. The bleed sets the sink's transconductance at the cold corners, where the array leaks under a nanoamp, and the tail sets both the loop's crossover and the slew rate from the clamp level, because in weak inversion the crossover is SR / (2 n U_T). doc/notes/regulator_margin.rst gives the estimate. Two rows bound the bleed from below:

- the start-up from the clamp level must settle within 200 us, so the slew rate must be about 5 mV/us or more;
- the phase margin with four banks on one VVSS (2.6 pF) needs a sink current of about 0.75 C_VVSS x SR, 10.7 nA at 5.5 mV/us.

A bias of 10 nA leaves about 7 nA for the bleed. Three attempts of the resized regulator were run on the schematic regulator, each with the four-bank stability bench at ss and sf with best-case passives and the start-up bench at ss and sf:

1. Tail 1 nA, Miller capacitor 490 fF, bleed 5 nA, bias 7.6 nA. Four banks kept 58 to 66 degrees, but the light-mode start from the clamp level was still 36 mV from its reference at 250 us at sf.
2. Tail 1.5 nA, Miller capacitor 340 fF, bleed 6 nA, bias 9.1 nA. The light start settled in 178 us at ss, but the four-bank operating point at ss with best-case passives fell on the crowbar state, so no margin was measured there. With a 7 nA bleed (bias 10.1 nA) the four-bank margin was 47.8 degrees there.
3. Tail 1 nA, Miller capacitor 216 fF, bleed 10 nA, bias 12.6 nA. Four banks kept 51.8 degrees at ss with best-case passives and the light start settled in 181 us at ss, with 19 us to spare.

The design takes a 1.5 nA tail, a 275 fF capacitor and an 11 nA bleed. The light start settles in 144 us at ss and four banks keep 51 degrees at ss with best-case passives, at a bias of about 14 nA. The 10 nA bias would need a bleed that follows the size of the bank, for example one bleed per bank beside its columns, which changes the blocks that the model and every macro bench instantiate and has not been built.
