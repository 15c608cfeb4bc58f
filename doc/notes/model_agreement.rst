Macro model against the transistors
===================================

The model bench characterises the array, the footer and the regulator at its corner, runs the real-number model and a transistor deck of its own through the same deep retention, and compares the array's supply current over a window after the footer opens. Four faults showed while it was brought up.

A barely damped loop in the model
---------------------------------

Cause: the first model let the regulator's sink current follow its static curve behind one pole, taken from the admittance that the regulator shows at VVSS. With the array's 0.83 pF on VVSS that pair of poles rang for over 100 us at ff, where the transistors settle in about 40 us. The admittance does not fall to zero above its pole. The Miller capacitor ties the sink gate to VVSS, so the sink answers a fast step of VVSS at once with about 0.8 uS at ff, a twentieth of its static 16 uS.

Fix: the characterisation reads the conductance at 0.1 Hz and on its plateau at 1 MHz, and places the pole where it is half way between them. The model drives its sink from an equivalent input that follows VVSS behind that pole, takes the plateau's share of every step at once, slews once the input pair's difference passes 2 n kT/q, and stops at the sink gate's floor. The model then settled at ff in 47 us.

A window the transistors had not reached
----------------------------------------

Cause: with the window 110 to 120 us after the footer opened, the model was within 7% at four corners but 375% high at ss, 0 C (0.045 nA against 0.009 nA). A 2 ms transistor run at ss showed the supply current still climbing from -33 pA at 0.2 ms to -47.7 pA at 1.9 ms. The charge that entry moves into the cells and bitlines takes about a millisecond to settle at the slow, cold corner, and until then the supply current is not the array's leakage.

Fix: both views average over 1.9 to 2.0 ms after the footer opens, with the transistor deck's time step capped at 2 us. The run at ss now takes 45 s. All five corners agree within 6.6% (tt, 1.014 against 0.951 nA), and ff within 0.05% (41.52 against 41.50 nA).

Unknown mode before reset
-------------------------

Cause: the model chose its regulator curve with the sequencer's DEEP output, which is unknown before the first reset. A real variable chosen by an unknown condition became not-a-number and stayed so, so every current printed as nan.

Fix: the model takes deep mode only where DEEP is exactly 1.

A bitline grid that stopped short of VDD
----------------------------------------

Cause: the model sweeps (``make model-sweeps``) found the model 20% high at tt, 50 C and 27% high at tt, 70 C, while every other corner agreed within 1%. The characterisation swept the bitline voltage from 0 to VDD in 22 steps, and ngspice dropped the last point, which rounding put a hair past the stop value. At tt the bitlines are pushed up and rest at VDD, so the model read the array's current at 1.146 V, where the precharge devices still leak into the bitlines, instead of at 1.20 V.

Fix: every characterisation sweep stops half a step past its last point. The tt corner then agreed within 0.31% at 27 C and 0.02% at 70 C.


Headroom sweep with thick-oxide pull-ups
----------------------------------------

After the pull-ups became thick-oxide devices, the model bench stopped at tt and ss, 0 C. The characterisation takes a butterfly of a matched cell at headrooms down to 0.06 V, and below 0.09 to 0.12 V at the cold corners the two transfer curves no longer shared a span along the diagonal, so the butterfly script refused them.

Cause
~~~~~

With the thick-oxide pull-up the inverters lose their gain at 0.06 to 0.12 V of headroom, depending on the corner, so the cell has no butterfly at all there. The thin-oxide cell had kept a small one down to 0.06 V.

Fix
~~~

scripts/model_characterise.tcl counts a headroom whose curves share no span as one where the cell holds nothing, once a larger headroom has given a margin, and stops the sweep there. Any other butterfly failure still stops the bench. The model bench then gave retention_headroom_mv = 120 at tt and ss, 0 C, and every run of `make model-sweeps` passed.
