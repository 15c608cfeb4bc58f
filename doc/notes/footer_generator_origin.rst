Footer devices drawn on top of each other
=========================================

In the first run of layout/hb_footer.tcl the driver inverter and the clamp came out inside the footer, and Magic reported a contact with no room for its cut. The moves of the box before each generator call had no effect.

Cause
-----

The kit's ``sg13g2::*_draw`` procedures set the box to the origin before they draw, so every device lands at the origin of the cell being edited, whatever the box was.

Fix
---

Each device is drawn at the origin of a cell of its own (hb_footer_switch, hb_footer_drvp, hb_footer_drvn, hb_footer_clamp) and placed in hb_footer with ``getcell``, by its origin. The wiring and the port labels are drawn in hb_footer itself. Both views are written from inside build/layout, because saving a cell under a path renames the cell to that path in the GDS.
