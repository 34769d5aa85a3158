import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# name, layers, line wider than, parallel run above, minimum space (um)
SPACE_RULES = [
    ("metal1_wide_space", ["Metal1"], 0.3, 1.0, 0.22),
    ("metaln_wide_space", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal_10um_space", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide_space", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


# INPUT

def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as GDS: {error}")
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name the one to check")
    return layout, tops[0]


def shapes(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B

# Inscribed in the circle, so a tie never seems to reach farther than the rule allows.
def disk(radius, points=256):
    corners = []
    for step in range(points):
        angle = 2 * math.pi * step / points
        corners.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(corners)


def latchup(layout, top):
    activ = shapes(layout, top, "Activ")
    if activ.is_empty():
        raise RuleError("the layout has no Activ")
    psd = shapes(layout, top, "pSD")
    nwell = shapes(layout, top, "NWell")
    ties = (activ & psd) - nwell
    nplus = (activ - psd) - nwell
    reach = round(TIE_REACH / layout.dbu)
    covered = ties.minkowski_sum(disk(reach)).merged() if not ties.is_empty() else db.Region()
    return [("Activ", piece) for piece in (nplus - covered).merged().each()]


# WIDE-LINE SPACING

def wide_space(layout, top, layers, width, run, space):
    found = []
    dbu = layout.dbu
    for name in layers:
        metal = shapes(layout, top, name)
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        # An opening by half the width leaves only the parts wider than the width.
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        border = wide.edges()
        # Checked on the one layer, because a check of the metal against its own wide
        # part is shielded by the wide part itself and misses two wide lines facing.
        pairs = metal.space_check(
            round(space / dbu),
            whole_edges=False,
            metrics=db.Metrics.Projection,
            min_projection=round(run / dbu) + 1,
            zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance,
        )
        markers = db.Region()
        for pair in pairs.each():
            if on_border(pair.first, border) or on_border(pair.second, border):
                markers.insert(pair.polygon(0))
        found.extend((name, piece) for piece in markers.merged().each())
    return found


def on_border(edge, border):
    return not (db.Edges([edge]) & border).is_empty()


# REPORT

def report(name, violations, dbu):
    print(f"{name}_violations = {len(violations)}")
    for layer, piece in violations:
        box = piece.bbox()
        print(f"  {layer} ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) ({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py FILE.gds [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    try:
        layout, top = load(path, top_name)
        results = [("lub", latchup(layout, top))]
        for name, layers, width, run, space in SPACE_RULES:
            results.append((name, wide_space(layout, top, layers, width, run, space)))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    for name, violations in results:
        report(name, violations, layout.dbu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
