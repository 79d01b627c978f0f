"""Space beside wide metal in a GDS, as the kit's layout rules M1.f and Mn.f give it.

Metal1 to Metal5 need 0.6 um of space where at least one of the two lines is wider than 10 um and
their parallel run is more than 10 um. The gap between two parts of one shape (a notch) counts as a
space. The kit's KLayout deck as installed finds none of these (it measures each metal against its own
wide parts in a separation with shielding on), so this check stands in for its rules.

    $PYTHON_EXE layout/wide_space.py [GDS [TOPCELL]]

prints each layer's count and the centre of every pair of edges found, and exits 1 on any, or on a
GDS that can't be read or lacks its top cell.
"""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "tdc_channel.gds")
TOPCELL = "tdc_channel"

# the kit's GDS layer of each metal, and the rule's name in its layout rules
METALS = {"Metal1": ((8, 0), "M1.f"), "Metal2": ((10, 0), "M2.f"), "Metal3": ((30, 0), "M3.f"),
          "Metal4": ((50, 0), "M4.f"), "Metal5": ((67, 0), "M5.f")}
SPACE = 0.6  # um
WIDE = 10.0  # um, a line wider than this
RUN = 10.0  # um, a parallel run longer than this


class LayoutError(Exception):
    """A GDS that can't be checked."""


def load(path, topcell):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(topcell):
        raise LayoutError(f"{path}: no cell {topcell}")
    return layout, layout.cell(topcell)


def wide_space(layout, top, layer):
    """Centres (um) of the facing edge pairs of one layer that break the rule."""
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = db.Region(top.begin_shapes_rec(index))
    metal.merge()
    half = round(WIDE / 2 / dbu)
    # the parts of the lines wider than WIDE: what survives shrinking by half of it and growing back
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(SPACE / dbu), False, db.Region.Projection, None, round(RUN / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        on_wide = [not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)]
        if any(on_wide):
            centre = pair.bbox().center()
            found.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return sorted(found)


def main(arguments):
    path = arguments[0] if arguments else GDS
    topcell = arguments[1] if len(arguments) > 1 else TOPCELL
    try:
        layout, top = load(path, topcell)
    except LayoutError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 1
    total = 0
    for name, (layer, rule) in METALS.items():
        found = wide_space(layout, top, layer)
        total += len(found)
        shown = ", ".join(f"({x}, {y})" for x, y in found[:10]) + (f" and {len(found) - 10} more" if len(found) > 10 else "")
        print(f"{rule} {name}: {len(found)} spaces under {SPACE} um beside a line wider than {WIDE} um over a run "
              f"of more than {RUN} um" + (f" at {shown}" if found else ""))
    print(f"wide_space {topcell}: {'FAIL' if total else 'pass'}, {total} in all")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
