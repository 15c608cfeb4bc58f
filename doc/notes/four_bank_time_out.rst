Four-bank stability bench past its time-out
===========================================

In CI on a clean clone the four-bank stability bench at ss finished its deep half (55.9 degrees) and then ran into signoff's 30-minute time-out in the light half, so the four-bank phase margin rows had no figure at ss. The four-bank start-up bench took 20 to 26 minutes a corner, up to 87% of its time-out.

Cause
-----

Each bench carried four full banks, 1,024 cells and 64 columns on one VVSS, so every reading of the deck, every operating point and every time point paid for about 6,800 PSP devices. The light-mode operating point at ss crept for most of an hour over the floating bitlines and write-driver nodes of all four banks.

Fix
---

The first bank keeps every cell, so the cell check still reads real cells. The three banks beside it are lumped: one cell for each stored state, made of the kit's devices with m=384, and one column with m=48, on one shared bitline pair that sees the same share of high and low pass-gate sources as a real bitline (8 cells storing each state). The lumped bitlines and VVSS carry the wiring capacitance of the three banks from spice/hb_array.spice (245.76 fF a bitline, 397.92 fF on VVSS). The device sizes and junction areas are read from the leaf schematics by scripts/regulator_benches.tcl, which stops if a device is added to or missing from either schematic.

At tt the lumped load gives the same figures as the full one, measured on one run of each:

.. list-table::
   :header-rows: 1

   * - Figure
     - Four full banks
     - One bank and the lumped load
   * - phase margin, deep and light
     - 53.475 and 58.053 degrees
     - 53.472 and 58.050 degrees
   * - start-up, deep and light
     - 111.38 and 142.63 us
     - 111.48 and 142.64 us
   * - start-up level error, deep and light
     - 1.103 and 0.733 mV
     - 1.103 and 0.733 mV
   * - VVSS peak
     - 448.1 mV
     - 448.1 mV
   * - stability_banks run time
     - 105 s
     - 15 s
   * - startup_banks run time
     - 1,176 s
     - 120 s

The light half at ss now converges, and stability_banks takes 15 to 43 s a corner and startup_banks 93 to 116 s, measured one or two runs at a time with other work on the machine.
