Regulator layout: three first-pass failures
===========================================

The first drawings of hb_regulator failed the kit's DRC deck twice and LVS once. Each failure came from a place where the script's own geometry met the device generator's.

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
