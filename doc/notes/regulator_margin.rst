Regulator margin with four banks
================================

The signed-off regulator kept 46.8 degrees of phase margin at sf, and 44.5 degrees at sf with best-case passives once extracted. Its 12 nA bleed held the second pole up, and the single-row layout put 47 fF of wiring on the mirror node. The regulator was resized so that its margin holds with four banks on one VVSS, and drawn again folded.

Poles against the least sink current
------------------------------------

In weak inversion every transconductance follows its current, so each pole is a current over a capacitance. The figures below are hand estimates in deep mode, with the gm over current ratios read from the operating point at sf, 0 C (33.8 /V for the input pair, 31.2 /V for the loads, 31.1 /V for the sink), scaled by absolute temperature at the other corners. VVSS capacitance, with the footer and without the regulator, came from a small-signal run with a current injected into VVSS: 0.70 pF for one bank and 2.58 pF for four at ss, 0.98 pF and 3.02 pF at ff.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
     - ss, 0 C, one bank
     - ss, 0 C, four banks
   * - crossover
     - gm_in / 2 pi Cc, 0.75 nA a side, 275 fF
     - 14.6 kHz
     - 14.6 kHz
   * - mirror pole
     - gm_load / 2 pi C_mirror, 46 fF
     - 81 kHz
     - 81 kHz
   * - second pole
     - gm_sink / 2 pi C_VVSS, bleed plus array
     - 78 kHz (11.05 nA)
     - 21.5 kHz (11.2 nA)
   * - right-half-plane zero
     - gm_sink / 2 pi Cc
     - 199 kHz
     - 201 kHz

At the cold corners the array leaks 0.05 to 0.5 nA a bank, so the bleed alone sets the sink's transconductance, and four banks cut the second pole to about 1.5 times the crossover. With the crossover pulled in by that pole, the estimate gives about 47 degrees at ss with best-case passives. The stability bench with four banks gave 51 degrees there.

Because the crossover and the slew rate both follow the tail current, they are tied together. The crossover is SR / (2 n U_T), so a four-bank second pole at 1.5 times the crossover needs a sink current of about 0.75 C_VVSS x SR, 10.7 nA at 2.6 pF and 5.5 mV/us.

First resize: start-up too slow
-------------------------------

The first resize kept the 1 nA tail, cut the bleed to 5 nA and raised the Miller capacitor to 18 x 18 um (490 fF). Four banks then kept 58 to 66 degrees at ss, sf and tt with best-case passives, but the light-mode start from the clamp level did not settle. At sf, the copy started at 0.65 V was still 36 mV off its reference at 250 us, and at tt it settled after 234.5 us against 200 us.

Cause
~~~~~

From the clamp level VVSS can fall only as fast as the tail charges the Miller capacitor, I_tail / Cc, here 2 mV/us, so the 450 mV to the light level alone took 225 us.

Fix
~~~

The tail is 1.5 nA and the capacitor 13.5 x 13.5 um (275 fF), which slews at 5.5 mV/us. The light start from the clamp then settles in 144 us at ss (schematic regulator), and the bleed is 11 nA, so the four-bank second pole stays where the estimate above puts it. The loads shrink to 4 x 4 um, so the mirror pole sits at five to six times the crossover, and the folded layout leaves 9.1 fF of wiring on the mirror node instead of 47 fF.
