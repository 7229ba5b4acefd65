import argparse
import json
import math
import os
import sys

import pya

RULE_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# Hold LU.b for every part of an N+ area, not for the shape as a whole as the kit's deck does, and count
# a tie only where a contact lands on it.
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell_block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# rule, layer, keys of the rule table for space, width and parallel run
WIDE_RULES = [
    ("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f"),
    ("M2.e", "Metal2", "Mn_e"), ("M2.f", "Metal2", "Mn_f"),
    ("M3.e", "Metal3", "Mn_e"), ("M3.f", "Metal3", "Mn_f"),
    ("M4.e", "Metal4", "Mn_e"), ("M4.f", "Metal4", "Mn_f"),
    ("M5.e", "Metal5", "Mn_e"), ("M5.f", "Metal5", "Mn_f"),
    ("TM2.bR", "TopMetal2", "TM2_bR"),
]

# inscribed polygon, at most 2 nm short of the circle at 20 um
CIRCLE_POINTS = 256
# places printed for each rule
SHOWN = 10


class LayoutError(Exception):
    pass


def rule_table(path=RULE_TABLE):
    with open(path) as f:
        rules = json.load(f)["drc_rules"]
    needed = ["LU_b"] + [key + suffix for _, _, key in WIDE_RULES for suffix in ("", "_w", "_cr")]
    missing = [k for k in needed if k not in rules]
    if missing:
        raise LayoutError("rule table lacks " + ", ".join(missing))
    return {k: float(rules[k]) for k in needed}


def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError("no layout at " + path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("layout not readable: %s" % error)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError("no cell %s in %s" % (cell_name, path))
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, cell.bbox(), regions


def circle(radius):
    points = [pya.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return pya.Polygon(points)


def substrate(dbu, bbox, regions):
    """N+ active in the p substrate, and the contacted p+ ties there."""
    extent = pya.Region(bbox.enlarged(round(100 / dbu)))
    pwell = extent - regions["PWell_block"] - regions["NWell"]
    n_active = (regions["Activ"] - regions["pSD"] - regions["nSD_block"]) & pwell
    ties = (regions["Activ"] & regions["pSD"] & pwell).interacting(regions["Cont"])
    return n_active, ties


def beyond(n_active, ties, reach):
    """Parts of N+ active farther than reach (database units) from every tie."""
    if ties.is_empty():
        return n_active.dup()
    return n_active - ties.minkowski_sum(circle(reach))


def farthest(n_active, ties, limit, resolution):
    """Smallest distance that reaches every part of N+ active, or None beyond limit."""
    if ties.is_empty() or not beyond(n_active, ties, limit).is_empty():
        return None
    low, high = 0, limit
    while high - low > resolution:
        middle = (low + high) // 2
        if beyond(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing(regions, rules, dbu):
    """Violations of each wide-metal rule, found as the kit's deck defines them."""
    found = {}
    for rule, layer, key in WIDE_RULES:
        metal = regions[layer]
        half = round(rules[key + "_w"] / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(rules[key] / dbu), False, pya.Region.Euclidian, None,
                                       round(rules[key + "_cr"] / dbu) + 1, None)
        found[rule] = [pair.bbox() for pair in pairs.each()]
    return found


def check(path, cell_name="gc_column", table=RULE_TABLE):
    rules = rule_table(table)
    dbu, bbox, regions = load(path, cell_name)
    n_active, ties = substrate(dbu, bbox, regions)
    if n_active.is_empty():
        raise LayoutError("no N+ active outside a well in " + cell_name)
    reach = round(rules["LU_b"] / dbu)
    far = beyond(n_active, ties, reach)
    diagonal = round(math.hypot(bbox.width(), bbox.height())) + reach
    distance = farthest(n_active, ties, diagonal, round(0.01 / dbu))
    return {
        "lu_b": [polygon.bbox() for polygon in far.each()],
        "farthest_um": None if distance is None else distance * dbu,
        "wide": wide_spacing(regions, rules, dbu),
        "dbu": dbu,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="gc_column")
    args = parser.parse_args()
    try:
        result = check(args.gds, args.cell)
    except (LayoutError, OSError, ValueError) as error:
        print("error: %s" % error)
        return 2
    dbu = result["dbu"]
    for box in result["lu_b"][:SHOWN]:
        print("LU.b: N+ active beyond reach at (%.3f, %.3f) to (%.3f, %.3f) um"
              % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    wide_count = 0
    for rule, boxes in result["wide"].items():
        wide_count += len(boxes)
        for box in boxes[:SHOWN]:
            print("%s: space at (%.3f, %.3f) to (%.3f, %.3f) um"
                  % (rule, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    print("lu_b_violations = %d" % len(result["lu_b"]))
    if result["farthest_um"] is not None:
        print("lu_b_farthest_um = %.2f" % result["farthest_um"])
    print("wide_metal_violations = %d" % wide_count)
    return 1 if result["lu_b"] or wide_count else 0


if __name__ == "__main__":
    sys.exit(main())
