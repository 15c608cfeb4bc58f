#!/usr/bin/env python3
# Latch-up and wide-metal spacing on one layout

import json
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import klayout.rdb as rdb


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(1)


if len(sys.argv) not in (2, 3):
    print("usage: rules.py LAYOUT.gds [MARKERS.lyrdb]", file=sys.stderr)
    sys.exit(2)
path = sys.argv[1]
markers = sys.argv[2] if len(sys.argv) == 3 else ""

# Find the kit's layer properties and rule values
pdk = os.environ.get("PDK_ROOT", "")
tech = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech")
properties = os.path.join(tech, "sg13g2.lyp")
values = os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json")
for needed in (properties, values):
    if not pdk or not os.path.isfile(needed):
        fail(f"no {os.path.basename(needed)} of ihp-sg13g2 under PDK_ROOT ({needed})")

kit_layers = {}
for entry in ElementTree.parse(properties).getroot().iter("properties"):
    name, source = entry.findtext("name"), entry.findtext("source")
    if name and source and "/" in source:
        layer, datatype = source.split("@")[0].split("/")
        kit_layers[name] = (int(layer), int(datatype))

with open(values) as handle:
    kit_rules = json.load(handle).get("drc_rules", {})


def rule(key):
    if key not in kit_rules:
        fail(f"the kit's rule values in {values} have no {key}")
    return float(kit_rules[key])


# Read the layout
if not os.path.isfile(path):
    fail(f"no such file: {path}")
with open(path, "rb") as handle:
    if handle.read(4) != b"\x00\x06\x00\x02":
        fail(f"{path} is not a GDS file")
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail(f"cannot read {path}: {str(error).strip()}")
tops = list(layout.top_cells())
if not tops:
    fail(f"{path} has no top cell")
if len(tops) > 1:
    names = ", ".join(sorted(cell.name for cell in tops))
    fail(f"{path} has {len(tops)} top cells ({names}), expected one")
top = tops[0]
dbu = layout.dbu
print(f"rules: {os.path.basename(path)}, top cell {top.name}, flattened")


def um(value):
    return int(round(value / dbu))


def region(name):
    if name not in kit_layers:
        fail(f"the kit's layer properties have no {name}")
    index = layout.find_layer(*kit_layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def required(name):
    shapes = region(name)
    if shapes.is_empty():
        layer, datatype = kit_layers[name]
        fail(f"{path} has no {name.split('.')[0]} ({layer}/{datatype}) in {top.name}, so it is not a layout")
    return shapes


activ = required("Activ.drawing")
metal1 = required("Metal1.drawing")
database = rdb.ReportDatabase("rules")
database.top_cell_name = top.name
marker_cell = database.create_cell(top.name)
scale = db.DCplxTrans(dbu)

# Substrate, N+ and P+ as the kit's deck derives them (ihp-sg13g2.drc, common derivations)
# The digital substrate's 1 nm boundary ring cuts the PWell as it does in the deck.
digisub = region("DigiSub.drawing")
pwell = (db.Region(top.bbox()) - region("PWell.block") - region("NWell.drawing")
         - (digisub - digisub.sized(-um(0.001))))
psd = region("pSD.drawing")
n_active = (activ - (psd + region("nSD.block"))) & pwell
p_tap = (activ & psd) & pwell

# Keep only taps with a contact
# The deck's ptap takes every P+ area in PWell, but a tap without a contact ties nothing.
ties = p_tap.merged().overlapping(region("Cont.drawing"))

# LU.b: every part of N+ Activ in PWell lies within 20 um of a pSD-PWell tie
# Grow the ties in 0.5 um octagon steps as the deck does (7_2_latchup.drc), then keep N+ left outside.
reach = rule("LU_b")
grown = ties.dup()
step = 0.0
while step < reach:
    grown = grown.sized(um(0.5), 1)
    step += 0.5
far = (n_active - grown).merged()
lub_violations = far.count()
note = "" if not ties.is_empty() else ", no substrate tie"
print(f"rules: LU.b {n_active.count()} N+ pieces, {ties.count()} substrate ties{note}, "
      f"{lub_violations} beyond {reach:g} um")
if lub_violations:
    database.create_items(marker_cell.rdb_id(), database.create_category("LU.b").rdb_id(), scale, far)

# Spacing beside wide lines
# Each check is KEY, layer and rule-value prefix, as in 5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc.
checks = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
for number in range(2, 6):
    checks += [(f"M{number}.e", f"Metal{number}", "Mn_e"), (f"M{number}.f", f"Metal{number}", "Mn_f")]
checks.append(("TM2.bR", "TopMetal2", "TM2_bR"))

# Measure each rule
# Measure without shielding, because a wide line's own edge otherwise hides a wide neighbour and the deck
# misses two wide lines too close together. Such a gap is then found from both sides, so the edge pairs of
# one rule are merged into gaps.
metal_space_violations = 0
counts = []
absent = []
for key, metal_name, prefix in checks:
    metal = metal1 if metal_name == "Metal1" else region(f"{metal_name}.drawing")
    if metal.is_empty():
        if metal_name not in absent:
            absent.append(metal_name)
        continue
    space, width, run = rule(prefix), rule(prefix + "_w"), rule(prefix + "_cr")
    lines = metal - region("IND.drawing") if metal_name == "TopMetal2" else metal
    wide = lines.sized(-um(width / 2)).sized(um(width / 2))
    pairs = metal.separation_check(wide, um(space), metrics=db.Metrics.Projection,
                                   min_projection=um(run) + um(0.001), shielded=False)
    gaps = pairs.polygons(0).merged()
    counts.append(f"{key} {gaps.count()}")
    metal_space_violations += gaps.count()
    if not pairs.is_empty():
        database.create_items(marker_cell.rdb_id(), database.create_category(key).rdb_id(), scale, pairs)
note = f", absent {' '.join(absent)}" if absent else ""
print(f"rules: metal space {', '.join(counts)}{note}")

# Keep the markers for a viewer
if markers:
    os.makedirs(os.path.dirname(os.path.abspath(markers)), exist_ok=True)
    database.save(markers)

print(f"lub_violations = {lub_violations}")
print(f"metal_space_violations = {metal_space_violations}")
