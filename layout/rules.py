import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"    # first record of every GDSII stream

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

LUB_FIGURE = "lub_max_um"
LUB_LIMIT = 20.0                    # um, LU.b

# figure, metal, width above, run above, minimum space (um)
WIDE_CLASSES = [("metal1_wide_space_min_um", "metal1", 0.3, 1.0, 0.22),           # M1.e
                ("metal1_wide10_space_min_um", "metal1", 10.0, 10.0, 0.6)]        # M1.f
for level in range(2, 6):
    WIDE_CLASSES += [(f"metal{level}_wide_space_min_um", f"metal{level}", 0.39, 1.0, 0.24),     # Mn.e
                     (f"metal{level}_wide10_space_min_um", f"metal{level}", 10.0, 10.0, 0.6)]  # Mn.f
WIDE_CLASSES.append(("topmetal2_wide_space_min_um", "topmetal2", 5.0, 50.0, 5.0))               # TM2.bR


class RuleError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RuleError(f"{self.prog}: {message}")


# LAYER TABLE

def default_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found (give --layers)")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise RuleError(f"cannot read the layer table {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise RuleError(f"layer table {path} is not valid XML: {error}") from None

    sources = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            sources.setdefault(name, (int(match[1]), int(match[2])))

    missing = [name for name in LAYERS.values() if name not in sources]
    if missing:
        raise RuleError(f"layer table {path} lacks {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYERS.items()}


# LAYOUT

def read_layout(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"cannot open {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    return layout


def find_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{path} holds no cell named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} has several top cells ({names}), choose one with --cell")
    return tops[0]


def flat_regions(layout, cell, numbers):
    regions = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
    return regions


# LU.B

def disk(radius):
    # Corners are rounded towards the centre, so the polygon lies inside the circle and the
    # distance found is never below the true one. It can be high by a few nm, and the side
    # count stops at 256 (0.0075 % of the radius) to keep the run short.
    if radius < 1:
        sides = 8
    else:
        sides = math.ceil(math.pi / math.acos(radius / (radius + 1)))
        sides = min(max(sides, 8), 256)
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(int(radius * math.cos(k * step)), int(radius * math.sin(k * step)))
                       for k in range(sides)])


def uncovered(targets, sources, radius):
    return targets - sources.minkowski_sum(disk(radius))


def farthest_distance(targets, sources):
    box = targets.bbox() + sources.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(targets, sources, middle).is_empty():
            high = middle
        else:
            low = middle
    rest = uncovered(targets, sources, low) if low > 0 else targets
    return high, rest.bbox().center()


def substrate_regions(regions, extent, dbu):
    # The deck cuts a 1 nm slit along the DigiSub edge out of the substrate. It is kept so that
    # both regions match the deck's own ptap and nact_fet.
    digisub = regions["digisub"]
    slit = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    substrate = db.Region(extent) - regions["pwell_block"] - regions["nwell"] - slit

    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) & substrate
    ties = (activ & regions["psd"]) & substrate
    return nplus, ties


def latchup_figure(regions, extent, dbu):
    nplus, ties = substrate_regions(regions, extent, dbu)
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center()
    return farthest_distance(nplus, ties)


# WIDE METAL

def wide_space(metal, wide, run, start, reach_max):
    edges = metal.edges()

    # Slanted edges are matched against a copy of the wide part grown by 2 database units,
    # so that one rounded off the drawn edge by the sizing is still found.
    straight = edges.with_angle(db.Edges.OrthoEdges, False)
    slanted = edges.with_angle(db.Edges.OrthoEdges, True)
    beside = (straight & wide) + (slanted & wide.sized(2))

    # A polygon check of the metal against its own wide part misses the space between two
    # wide lines, because each wide shape shields itself. Edges are checked instead.
    reach = start
    while True:
        pairs = beside.separation_check(edges, reach, min_projection=run + 1)
        if not pairs.is_empty():
            closest = min(pairs.each(), key=lambda pair: pair.distance())
            return closest.distance(), closest.bbox().center()
        if reach > reach_max:
            return math.inf, None
        reach *= 2


def wide_figure(regions, metal_key, width, run, limit):
    metal = regions[metal_key]
    drawn = metal - regions["ind"] if metal_key == "topmetal2" else metal
    half = width // 2
    wide = drawn.with_bbox_min(width + 1, None, False).sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    box = metal.bbox()
    return wide_space(metal, wide, run, 2 * limit, math.hypot(box.width(), box.height()))


# FIGURES

def measure(path, cell_name=None, layer_table=None):
    numbers = read_layer_table(layer_table or default_layer_table())
    layout = read_layout(path)
    cell = find_cell(layout, path, cell_name)
    regions = flat_regions(layout, cell, numbers)
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {cell.name} of {path} has no shapes on the layers that the rules use")

    dbu = layout.dbu

    def units(um):
        return round(um / dbu)

    results = []

    value, where = latchup_figure(regions, cell.bbox(), dbu)
    broken = value is not None and value > units(LUB_LIMIT)
    results.append((LUB_FIGURE, value, where, broken, f"above {LUB_LIMIT:g} um"))

    for name, metal, width, run, limit in WIDE_CLASSES:
        value, where = wide_figure(regions, metal, units(width), units(run), units(limit))
        broken = value is not None and value < units(limit)
        results.append((name, value, where, broken, f"below {limit:g} um"))

    figures = []
    notes = []
    for name, value, where, broken, bound in results:
        if value is None:
            text = "none"
        elif math.isinf(value):
            text = "inf"
        else:
            text = f"{value * dbu:.3f}"
        figures.append((name, text))
        if broken:
            place = f" near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um" if where else ""
            notes.append(f"{name} = {text} is {bound}{place}")
    return figures, notes


def main(argv=None):
    parser = Parser(prog="python3 -m layout.rules",
                    description="Measure LU.b and the wide-metal spaces of an SG13G2 layout.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to flatten and measure (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties of the kit "
                                         "(default: sg13g2.lyp of ihp-sg13g2 under $PDK_ROOT)")
    try:
        args = parser.parse_args(argv)
        figures, notes = measure(args.gds, args.cell, args.layers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, text in figures:
        print(f"{name} = {text}")
    for note in notes:
        print(f"rules: {note}", file=sys.stderr)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
