"""Latch-up tie distance (LU.b) and wide-line space of an IHP SG13G2 layout."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

LU_B_LIMIT = 20.0

# a layout without these cannot be measured at all; upper metals may be absent
REQUIRED_LAYERS = ["activ", "metal1"]

# (rule, layer, wider than, run above, space), all in um
WIDE_SPACE_RULES = [
    ("m1_e", "metal1", 0.3, 1.0, 0.22),
    ("m1_f", "metal1", 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{level}", f"metal{n}", width, run, space)
    for n in range(2, 6)
    for level, width, run, space in [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)]
] + [
    ("tm2_br", "topmetal2", 5.0, 50.0, 5.0),
]

# spaces up to this much above a limit are reported, so a clean layout still gives a figure
SEARCH_MARGIN = 1.0

# a 256-gon inside the circle overstates the tie distance by at most 0.008%
CIRCLE_POINTS = 256


class MeasureError(Exception):
    pass


def default_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set and no --lyp was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no layer properties file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    sources = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip().split("@")[0]
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise MeasureError(f"{path} has no layer {name}")
        layer, datatype = sources[name].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def read_top_cell(gds, top):
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"no file {gds}")
    layout = db.Layout()

    # the reader prints its warnings on stdout, which holds only figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {gds}: {error}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    if top:
        if not layout.has_cell(top):
            raise MeasureError(f"{gds} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise MeasureError(f"{gds} has {len(tops)} top cells, name one with --top")
        cell = tops[0]
    return layout, cell


def check_required_layers(layout, cell, layers):
    for key in REQUIRED_LAYERS:
        if region(layout, cell, layers, key).is_empty():
            name = LAYER_NAMES[key]
            raise MeasureError(f"top cell {cell.name} has no {name} ({layers[key][0]}/{layers[key][1]})")


def region(layout, cell, layers, key):
    layer, datatype = layers[key]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(area, ties, radius):
    if radius <= 0:
        return area - ties

    # convex pieces one at a time, about five times faster than the region's own sum
    pen = circle(radius)
    grown = db.Region()
    for piece in ties.each():
        grown.insert(piece.minkowski_sum(pen, False))
    grown.merge()
    return area - grown


def measure_lu_b(layout, cell, layers):
    get = lambda key: region(layout, cell, layers, key)
    pwell = db.Region(cell.bbox()) - get("nwell") - get("pwell_block")
    activ = get("activ")
    nactive = (activ - get("psd") - get("nsd_block")) & pwell
    ties = ((activ & get("psd")) & pwell).interacting(get("cont"))
    nactive.merge()
    ties.merge()
    figures = {"lu_b_n_areas": nactive.count(), "lu_b_ties": ties.count()}
    if nactive.is_empty():
        figures.update(lu_b_max_distance_um=0.0, lu_b_violations=0)
        return figures
    if ties.is_empty():
        print("rules: N+ area with no contacted substrate tie", file=sys.stderr)
        figures["lu_b_violations"] = nactive.count()
        return figures

    ties = ties.decompose_convex_to_region()
    limit = to_dbu(layout, LU_B_LIMIT)
    outside = covered(nactive, ties, limit)
    figures["lu_b_violations"] = nactive.interacting(outside).count()

    # bisection on the grown tie radius, to one database unit
    low, high = 0, to_dbu(layout, 1.0)
    while not covered(nactive, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nactive, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lu_b_max_distance_um"] = round(high * layout.dbu, 4)
    return figures


def measure_wide_space(layout, cell, layers):
    figures = {}
    total_pairs = 0
    total_violations = 0
    per_layer = {}
    smallest = nearest = None
    for rule, key, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, cell, layers, key)
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        pairs = []
        if not wide.is_empty():
            # metal first: with the wide part first, KLayout finds no pair
            found = metal.separation_check(
                wide, to_dbu(layout, space + SEARCH_MARGIN), False, db.Region.Euclidian, None,
                to_dbu(layout, run) + 1, None)
            # two wide lines give each pair twice, once from either side
            unique = {}
            for pair in found.each():
                edges = sorted([str(pair.first), str(pair.second)])
                unique[tuple(edges)] = pair
            pairs = list(unique.values())
        distances = [pair.distance() * layout.dbu for pair in pairs]
        errors = db.Region([pair.polygon(1) for pair in pairs
                            if pair.distance() < to_dbu(layout, space)])
        errors.merge()
        figures[f"{rule}_pairs"] = len(distances)
        figures[f"{rule}_violations"] = errors.count()
        if distances:
            figures[f"{rule}_min_um"] = round(min(distances), 4)
            margin = min(distances) - space
            smallest = margin if smallest is None else min(smallest, margin)
            nearest = min(distances) if nearest is None else min(nearest, min(distances))
        total_pairs += len(distances)
        total_violations += errors.count()
        per_layer[key] = per_layer.get(key, 0) + errors.count()
    for key, count in per_layer.items():
        figures[f"{key}_wide_space_violations"] = count
    figures["wide_space_pairs"] = total_pairs
    figures["wide_space_violations"] = total_violations
    if smallest is not None:
        figures["wide_space_min_um"] = round(nearest, 4)
        figures["wide_space_min_margin_um"] = round(smallest, 4)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--lyp", help="layer properties (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        layers = read_layer_map(args.lyp or default_layer_properties())
        layout, cell = read_top_cell(args.gds, args.top)
        check_required_layers(layout, cell, layers)
        figures = measure_lu_b(layout, cell, layers)
        figures.update(measure_wide_space(layout, cell, layers))
    except MeasureError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    failed = figures["lu_b_violations"] + figures["wide_space_violations"]
    if failed:
        print(f"rules: {args.gds}: {failed} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
