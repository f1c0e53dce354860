# Latch-up and wide-line space rules

import argparse
import math
import sys
from pathlib import Path

from layoutcheck.kit import CheckError, layer_map, rule_values

# Rule name, metal layer, key of the figures in the kit rule table
WIDE_LINE_RULES = (
    ("M1.e", "Metal1", "M1_e"),
    ("M1.f", "Metal1", "M1_f"),
    ("M2.e", "Metal2", "Mn_e"),
    ("M2.f", "Metal2", "Mn_f"),
    ("M3.e", "Metal3", "Mn_e"),
    ("M3.f", "Metal3", "Mn_f"),
    ("M4.e", "Metal4", "Mn_e"),
    ("M4.f", "Metal4", "Mn_f"),
    ("M5.e", "Metal5", "Mn_e"),
    ("M5.f", "Metal5", "Mn_f"),
    ("TM2.bR", "TopMetal2", "TM2_bR"),
)

# A drawn block always has these, so an empty one means a wrong file or cell
REQUIRED_LAYERS = ("Activ", "Metal1")

# The farthest N+ distance is reported to this step (um)
DISTANCE_STEP = 0.005

# Vertices of the polygon that stands in for a circle of the tie distance
CIRCLE_POINTS = 128


def load_klayout():
    try:
        import klayout.db
    except ImportError as error:
        raise CheckError(f"the klayout Python module cannot be imported ({error})") from error
    return klayout.db


class Block:
    """Flattened drawn layers of one cell of a GDS file."""

    def __init__(self, path, cell_name=None):
        self.db = load_klayout()
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} does not exist")
        self.layout = self.db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path} as a layout: {error}") from error

        # Pick the named cell or the single top cell
        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise CheckError(f"{path} has no cell {cell_name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise CheckError(f"{path} has {len(tops)} top cells ({names}), name the cell to check")
            self.cell = tops[0]

        self.dbu = self.layout.dbu
        self.layers = layer_map()
        self.rules = rule_values()
        self.cache = {}

        # Refuse a cell without the layers that every drawn block has
        for layer in REQUIRED_LAYERS:
            if self.region(f"{layer}.drawing").is_empty():
                raise CheckError(f"cell {self.cell.name} has no {layer}, so the rules cannot be judged")

    def figure(self, key):
        if key not in self.rules:
            raise CheckError(f"the kit rule table has no {key}")
        return float(self.rules[key])

    def region(self, name):
        """Merged shapes of a kit layer such as Activ.drawing, flattened."""
        if name not in self.cache:
            if name not in self.layers:
                raise CheckError(f"the kit layer table has no {name}")
            number, datatype = self.layers[name]
            index = self.layout.find_layer(number, datatype)
            region = self.db.Region()
            if index is not None:
                region = self.db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self.cache[name] = region
        return self.cache[name]

    def units(self, micron):
        return round(micron / self.dbu)

    def microns(self, units):
        return units * self.dbu

    def place(self, box):
        centre = box.center()
        return f"x {self.microns(centre.x):.3f} y {self.microns(centre.y):.3f}"


def circle(db, radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def within(block, ties, distance):
    """Area within a distance of the ties, with straight-line distance."""
    return ties.minkowski_sum(circle(block.db, block.units(distance)))


def check_latchup(block):
    limit = block.figure("LU_b")
    activ = block.region("Activ.drawing")

    # Derive the wells, N+ Activ and the substrate ties as the kit deck does
    extent = block.db.Region(block.cell.bbox())
    digisub = block.region("DigiSub.drawing")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - block.region("PWell.block") - block.region("NWell.drawing") - digisub_edge
    nplus = (activ - (block.region("pSD.drawing") + block.region("nSD.block"))) & pwell
    ties = activ & block.region("pSD.drawing") & pwell

    if nplus.is_empty():
        print(f"LU.b    Activ      nothing to judge, no N+ Activ outside an NWell")
        return 0
    if ties.is_empty():
        area = nplus.area() * block.dbu ** 2
        print(f"LU.b    Activ      no pSD-PWell tie at all, {area:.3f} um2 of N+ Activ is unguarded, "
              f"limit {limit:g} um")
        beyond = nplus
    else:
        beyond = nplus - within(block, ties, limit)
        farthest = farthest_distance(block, nplus, ties, limit, not beyond.is_empty())
        area = beyond.area() * block.dbu ** 2
        print(f"LU.b    Activ      farthest N+ Activ {farthest:.2f} um from a pSD-PWell tie, "
              f"{area:.3f} um2 beyond the limit of {limit:g} um")

    # List every piece of N+ beyond the limit
    violations = 0
    for polygon in beyond.each():
        box = polygon.bbox()
        area = polygon.area() * block.dbu ** 2
        print(f"  LU.b violation: {area:.3f} um2 of N+ Activ beyond {limit:g} um at {block.place(box)} "
              f"(box {block.microns(box.width()):.3f} by {block.microns(box.height()):.3f} um)")
        violations += 1
    return violations


def farthest_distance(block, nplus, ties, limit, over_limit):
    """Bisect for the smallest distance from the ties that covers every N+ Activ."""
    if over_limit:
        span = (nplus + ties).bbox()
        low, high = limit, block.microns(math.hypot(span.width(), span.height())) + 1.0
    else:
        low, high = 0.0, limit
    while high - low > DISTANCE_STEP:
        middle = (low + high) / 2
        if (nplus - within(block, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_wide_lines(block, rule, layer, key):
    space = block.figure(key)
    width = block.figure(f"{key}_w")
    run = block.figure(f"{key}_cr")
    metal = block.region(f"{layer}.drawing")
    label = f"{rule:<7} {layer:<10}"
    terms = f"lines wider than {width:g} um, runs above {run:g} um"

    if metal.is_empty():
        print(f"{label} nothing to judge, no {layer}")
        return 0

    # Keep the parts of lines wider than the rule width
    half = block.units(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{label} nothing to judge, no line wider than {width:g} um")
        return 0

    # Measure every facing edge within twice the rule, unshielded because the
    # wide part's own edges lie on the line's edges and would hide the neighbour
    window = 2 * space
    pairs = metal.separation_check(wide, block.units(window), False, block.db.Region.Projection,
                                   None, block.units(run) + 1, None, False)

    # Drop the mirror image of a pair between two wide lines
    found = {}
    for pair in pairs.each():
        ends = []
        for edge in (pair.first, pair.second):
            points = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
            ends.append(tuple(points))
        found.setdefault(tuple(sorted(ends)), pair)

    if not found:
        print(f"{label} no space under {window:.3f} um beside a wide line, limit {space:g} um ({terms})")
        return 0
    nearest = min(pair.distance() for pair in found.values())
    print(f"{label} nearest space beside a wide line {block.microns(nearest):.3f} um, "
          f"limit {space:g} um ({terms})")

    # List the spaces under the limit
    violations = 0
    for pair in sorted(found.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom)):
        if block.microns(pair.distance()) >= space - block.dbu / 2:
            continue
        run_length = min(pair.first.length(), pair.second.length())
        print(f"  {rule} violation: space {block.microns(pair.distance()):.3f} um over a "
              f"{block.microns(run_length):.3f} um run at {block.place(pair.bbox())}")
        violations += 1
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layoutcheck.rules",
                                     description="Measure LU.b and the wide-line space rules on a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check, the single top cell by default")
    options = parser.parse_args(argv)

    # Load the flattened cell and the kit tables
    try:
        block = Block(options.gds, options.cell)
        print(f"rules: {options.gds} cell {block.cell.name}")
        violations = check_latchup(block)
        for rule, layer, key in WIDE_LINE_RULES:
            violations += check_wide_lines(block, rule, layer, key)
    except CheckError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2

    print(f"rules: {violations} violation{'' if violations == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
