import math
import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

# lu.b and the wide-metal spacing rules, on the layers named in the kit's klayout layer table

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

TIE_REACH = 20.0

# metal, wider than, run above, space
WIDE_RULES = [
    ("metal1", 0.3, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.6),
    ("metal2", 0.39, 1.0, 0.24),
    ("metal2", 10.0, 10.0, 0.6),
    ("metal3", 0.39, 1.0, 0.24),
    ("metal3", 10.0, 10.0, 0.6),
    ("metal4", 0.39, 1.0, 0.24),
    ("metal4", 10.0, 10.0, 0.6),
    ("metal5", 0.39, 1.0, 0.24),
    ("metal5", 10.0, 10.0, 0.6),
    ("topmetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(1)


def layer_table(path):
    if not os.path.isfile(path):
        fail(f"layer table {path} not found")
    numbers = {}
    for entry in tree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name.strip()] = (int(layer), int(datatype))
    table = {}
    for key, name in LAYERS.items():
        if name not in numbers:
            fail(f"layer {name} missing from {path}")
        table[key] = numbers[name]
    return table


def load(gds, table):
    if not os.path.isfile(gds):
        fail(f"layout {gds} not found")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, want 1")
    top = tops[0]
    regions = {}
    for key, (layer, datatype) in table.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[key] = db.Region()
        else:
            regions[key] = db.Region(top.begin_shapes_rec(index))
        regions[key].merge()
    return layout, regions


def disc(radius, dbu):
    # inscribed 64-gon: a point reached only by its flats counts as out of reach, the safe side
    points = []
    for k in range(64):
        angle = 2 * math.pi * k / 64
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def lub_violations(regions, dbu):
    nplus = regions["activ"] - regions["psd"] - regions["nsd_block"] - regions["nwell"]
    pplus = (regions["activ"] & regions["psd"]) - regions["nwell"]
    ties = pplus.interacting(regions["cont"])
    reach = ties.minkowski_sum(disc(TIE_REACH, dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    uncovered = nplus - reach
    return nplus.interacting(uncovered).count()


def wide_space_violations(regions, dbu):
    total = 0
    for key, width, run, space in WIDE_RULES:
        metal = regions[key]
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None)
        marks = pairs.polygons()
        marks.merge()
        total += marks.count()
    return total


def main():
    if len(sys.argv) != 2:
        fail("usage: rules.py LAYOUT.gds")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    table = layer_table(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    layout, regions = load(sys.argv[1], table)
    print(f"top_cell = {layout.top_cells()[0].name}")
    print(f"lub_violations = {lub_violations(regions, layout.dbu)}")
    print(f"wide_space_violations = {wide_space_violations(regions, layout.dbu)}")


main()
