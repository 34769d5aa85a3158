import os
import sys

import klayout.db as db

# Typed in from the kit's layer map apart from layout/rules.py, so that a wrong layer there
# fails these cases.
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1, y1, x2, y2)

    # A tie with an N+ area beside it, far from everything else, so that the file has Activ.
    def anchor(self):
        self.tie(-200, 0, -199.5, 1)
        self.box("Activ", -199, 0, -198, 1)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# LU.B
# The tie spans x 0 to 0.5 um, so an N+ area ending at x = 0.5 + d reaches d from it.

def lub(folder):
    case = Case()
    case.tie(0, 0, 0.5, 1)
    case.box("Activ", 10, 0, 20, 1)
    case.write(folder, "lub_19_5")

    case = Case()
    case.tie(0, 0, 0.5, 1)
    case.box("Activ", 11, 0, 21, 1)
    case.write(folder, "lub_20_5")

    case = Case()
    case.tie(0, 0, 0.5, 1)
    case.box("Activ", 11, 0, 21, 1)
    case.box("Activ", -20.5, 0, -10, 1)
    case.write(folder, "lub_two")

    # P+ inside an NWell is no tie, and N+ inside an NWell is a well tap, not checked
    case = Case()
    case.box("NWell", -1, -1, 1.5, 2)
    case.tie(0, 0, 0.5, 1)
    case.box("Activ", 5, 0, 6, 1)
    case.box("NWell", 99, -1, 102, 2)
    case.box("Activ", 100, 0, 101, 1)
    case.write(folder, "lub_nwell")


# WIDE-LINE SPACING
# A wide line from x 0 to length, and a narrow line above it over the middle of its length.

def pair(layer, width, space, run, length, neighbour, both_sides=False):
    case = Case()
    case.anchor()
    case.box(layer, 0, 0, length, width)
    left = (length - run) / 2
    case.box(layer, left, width + space, left + run, width + space + neighbour)
    if both_sides:
        case.box(layer, left, -space - neighbour, left + run, -space)
    return case


def spacing(folder):
    cases = {
        # Metal1: wider than 0.3 um, run above 1 um, space 0.22 um
        "m1_base": pair("Metal1", 0.4, 0.2, 2, 5, 0.2),
        "m1_width_over": pair("Metal1", 0.31, 0.2, 2, 5, 0.2),
        "m1_width_under": pair("Metal1", 0.29, 0.2, 2, 5, 0.2),
        "m1_width_at": pair("Metal1", 0.3, 0.2, 2, 5, 0.2),
        "m1_run_over": pair("Metal1", 0.4, 0.2, 1.05, 5, 0.2),
        "m1_run_under": pair("Metal1", 0.4, 0.2, 0.95, 5, 0.2),
        "m1_run_at": pair("Metal1", 0.4, 0.2, 1.0, 5, 0.2),
        "m1_space_under": pair("Metal1", 0.4, 0.21, 2, 5, 0.2),
        "m1_space_over": pair("Metal1", 0.4, 0.23, 2, 5, 0.2),
        "m1_space_at": pair("Metal1", 0.4, 0.22, 2, 5, 0.2),
        "m1_both_sides": pair("Metal1", 0.4, 0.2, 2, 5, 0.2, both_sides=True),
        "m1_two_wide": pair("Metal1", 0.4, 0.2, 5, 5, 0.4),
        "m1_not_metaln": pair("Metal1", 0.35, 0.23, 2, 5, 0.2),
        # Metal2 to Metal5: wider than 0.39 um, run above 1 um, space 0.24 um
        "mn_width_over": pair("Metal2", 0.4, 0.21, 2, 5, 0.2),
        "mn_width_under": pair("Metal2", 0.38, 0.21, 2, 5, 0.2),
        "mn_run_over": pair("Metal3", 0.5, 0.22, 1.05, 5, 0.2),
        "mn_run_under": pair("Metal3", 0.5, 0.22, 0.95, 5, 0.2),
        "mn_space_under": pair("Metal4", 0.5, 0.23, 2, 5, 0.2),
        "mn_space_over": pair("Metal4", 0.5, 0.25, 2, 5, 0.2),
        "mn_metal5": pair("Metal5", 0.5, 0.22, 2, 5, 0.2),
        "mn_two_wide": pair("Metal2", 0.5, 0.22, 5, 5, 0.5),
        # Metal1 to Metal5: wider than 10 um, run above 10 um, space 0.6 um
        "m10_width_over": pair("Metal1", 10.1, 0.5, 12, 30, 1),
        "m10_width_under": pair("Metal1", 9.9, 0.5, 12, 30, 1),
        "m10_run_over": pair("Metal3", 10.5, 0.5, 10.1, 30, 1),
        "m10_run_under": pair("Metal3", 10.5, 0.5, 9.9, 30, 1),
        "m10_space_under": pair("Metal5", 10.5, 0.59, 12, 30, 1),
        "m10_space_over": pair("Metal5", 10.5, 0.61, 12, 30, 1),
        # TopMetal2: wider than 5 um, run above 50 um, space 5 um
        "tm2_width_over": pair("TopMetal2", 5.1, 4.9, 55, 80, 2),
        "tm2_width_under": pair("TopMetal2", 4.9, 4.9, 55, 80, 2),
        "tm2_run_over": pair("TopMetal2", 6, 4.9, 50.5, 80, 2),
        "tm2_run_under": pair("TopMetal2", 6, 4.9, 49.5, 80, 2),
        "tm2_space_under": pair("TopMetal2", 6, 4.95, 55, 80, 2),
        "tm2_space_over": pair("TopMetal2", 6, 5.05, 55, 80, 2),
        "tm1_not_checked": pair("TopMetal1", 6, 4.9, 55, 80, 2),
    }
    for name, case in cases.items():
        case.write(folder, name)


# BROKEN INPUT

def broken(folder):
    case = Case()
    case.box("Metal1", 0, 0, 1, 1)
    case.write(folder, "no_activ")

    case = Case()
    case.anchor()
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    case.write(folder, "two_tops")

    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)


def main(arguments):
    if len(arguments) != 1:
        print("usage: make_rule_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    lub(folder)
    spacing(folder)
    broken(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
