Regulator layout: first-pass failures
=====================================

The first drawings of the single-row hb_regulator failed the kit's DRC deck twice and LVS once. Each failure came from a place where the script's own geometry met the device generator's. The folded drawing that replaced it failed DRC once and LVS once, as described in the last section.

Diode jumper notch (M1.a)
-------------------------

The Metal1 jumper that ties a diode-connected drain to its gate line stopped 50 nm above the bottom of the gate line. The generator draws the gate line only from the first contact's centre to the last, so at the end contact of the mirror-load row the jumper and the gate line left a step 50 nm high, which the deck reports as Metal1 narrower than 0.16 um.

Fix: every jumper runs up to the top of the gate contacts, so it overlaps the gate line by its full height.

Well tie at the well edge (NW.e)
--------------------------------

The VDDR tie rail ran to 0.2 um from each end of the N-well, short of the 0.24 um enclosure that the deck asks of an N+ tie.

Fix: the rail stops 0.4 um inside the well at both ends.

Open Miller capacitor bottom plate (LVS)
----------------------------------------

The Metal5 tab that takes the bottom plate to the VVSS track was drawn at the height of that track. Once the device rows grew to fit the taller mirror loads, the track rose above the top of the plate and the tab no longer touched it, so LVS found the bottom plate on a net of its own.

Fix: the tab runs from the middle of the plate to the track, whatever their heights.

Folded drawing
--------------

The folded block stacks the input pair one finger a row (a dummy row, then B A A B, then a dummy row) over the interdigitated loads, with the sink, replica, reference select and gate floor in a row below the loads, the bias mirror above the pair in as many rows as the block's width allows, and the Miller capacitor beside the pair and the loads. The bottom plate's Metal5 tabs now end 1 um inside the plate rather than at its middle, because the top plate's landing sits on the same side of the plate. The first drawing had two faults.

Metal2 under stacked vias (M2.d)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where a drain or source of the pair goes straight up to Metal3, Via1 and Via2 sit on top of each other. Their shared Metal2 was the usual 0.3 um square, 0.09 um2, below the deck's least Metal2 area of 0.144 um2, so five places were reported.

Fix: the Metal2 between stacked vias is 0.4 um square (0.16 um2).

Bias gate lines left apart (LVS)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing split the bias mirror into two rows, each with its own gate line. In the single row the generator's gate line joined every finger, and nothing took its place between the rows, so the upper row's gates sat on a net of their own and LVS counted seven PMOS devices against six.

Fix: a Metal3 strap joins the gate lines of all the rows over their first finger.
