"""Drawing helpers on the IHP SG13G2 PCells, shared by the block scripts."""

import os
import sys

_kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_kit, os.path.join(_kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66,
    "pSD": 14, "NWell": 31, "TopMetal1": 126, "TopMetal2": 134,
}
PIN, LABEL = 2, 25


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def device(layout, name, **params):
    """One variant of a kit PCell, with parameters as the kit writes them ('2u', 8)."""
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um; rotation in degrees, mirror about x first."""
    trans = db.DTrans(rotation // 90, mirror, db.DVector(x, y))
    return cell.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, layer, x1, y1, x2, y2, datatype=0):
    index = cell.layout().layer(LAYERS[layer], datatype)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """Kit via stack centred on (x, y)."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def mirrored(cell, layer, x1, y1, x2, y2):
    """A box and its mirror image about the centre line x = 0."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer, -x1, y1, -x2, y2)


def vias(cell, bottom, top, x1, y1, x2, y2, rows=None, wide_rows=None):
    """As many kit vias as fit in the box, with 0.05 um of margin, centred on the 5 nm grid.

    rows: a fixed number of rows; wide_rows: at most this many rows where the array is more
    than three columns wide (V1.b1).
    """
    columns = max(1, int((abs(x2 - x1) + 0.12) / 0.41))
    rows = rows or max(1, int((abs(y2 - y1) + 0.12) / 0.41))
    if wide_rows and columns > 3:
        rows = min(rows, wide_rows)
    if rows >= 4 and columns >= 4:
        # the kit spaces the columns of a large array at 0.48 um
        columns = max(1, int((abs(x2 - x1) + 0.19) / 0.48))
    centre = [round((a + b) * 100) / 200 for a, b in ((x1, x2), (y1, y2))]
    return via(cell, bottom, top, *centre, columns, rows)


def pin(cell, layer, name, x1, y1, x2, y2):
    """Port: metal, pin shape and label, in the top cell."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer, x1, y1, x2, y2, PIN)
    index = cell.layout().layer(LAYERS[layer], LABEL)
    cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def write(cell, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cell.write(path)
