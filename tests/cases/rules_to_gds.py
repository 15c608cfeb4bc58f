#!/usr/bin/env python3
# Typed test layout to GDS

import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


def fail(message):
    print(f"rules_to_gds: {message}", file=sys.stderr)
    sys.exit(1)


# Map the kit's NAME.PURPOSE layer names to layer and datatype
def kit_layers():
    pdk = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not pdk or not os.path.isfile(path):
        fail(f"no ihp-sg13g2 layer properties under PDK_ROOT ({path})")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


if len(sys.argv) != 3:
    print("usage: rules_to_gds.py CASE.txt OUT.gds", file=sys.stderr)
    sys.exit(2)
case, out = sys.argv[1:]
if not os.path.isfile(case):
    fail(f"no such file: {case}")
layers = kit_layers()

# Read one rectangle a line
rectangles = []
with open(case) as handle:
    for number, line in enumerate(handle, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5:
            fail(f"{case} line {number}: expected LAYER X1 Y1 X2 Y2, got '{line.strip()}'")
        name = words[0] if "." in words[0] else words[0] + ".drawing"
        if name not in layers:
            fail(f"{case} line {number}: the kit has no layer {name}")
        try:
            x1, y1, x2, y2 = (float(word) for word in words[1:])
        except ValueError:
            fail(f"{case} line {number}: corners are not numbers in '{line.strip()}'")
        if x1 == x2 or y1 == y2:
            fail(f"{case} line {number}: the rectangle has no area")
        rectangles.append((layers[name], db.DBox(x1, y1, x2, y2)))

# Write the cell, or an empty library when nothing is drawn
# An empty case stands for a GDS with no top cell.
layout = db.Layout()
layout.dbu = 0.001
if rectangles:
    cell = layout.create_cell(os.path.splitext(os.path.basename(case))[0])
    for (layer, datatype), box in rectangles:
        cell.shapes(layout.layer(layer, datatype)).insert(box)
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
print(f"rules_to_gds: wrote {len(rectangles)} rectangles to {out}")
