"""XOR of two GDS files of the drawn DCO, each flattened from its top cell, layer by layer, with
their labels compared as well: `python3 layout/xor_check.py REF.gds NEW.gds` (python3 or
$PYTHON_EXE: either has the klayout module).

Prints each layer that differs (its XOR area in um2, its polygon count and bounding box) and each
label found in one file only, then `XOR EMPTY` (exit 0) or `XOR DIFFERS` (exit 1). A missing or
unreadable file, or one without exactly one top cell, is an error (exit 2), never an empty XOR.

For a change to layout/dco.tcl that should leave the drawing as it was: XOR the new
build/layout/dco.gds against a copy kept from before the change (build/ref/, say). For a change
that should move some geometry only: to see which layers moved, and where.
"""
import os
import sys

import klayout.db as db


class GdsError(Exception):
    """A file that can't be compared."""


def top(path):
    if not os.path.isfile(path):
        raise GdsError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise GdsError(f"{path}: {e}") from e
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def shapes(layout, cell):
    """{(layer, datatype): Region} of the flattened cell, and its labels as a set of
    (layer, datatype, text, x, y) in database units."""
    regions, labels = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = db.Region(cell.begin_shapes_rec(index)).merged()
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.add((*key, t.string, t.x, t.y))
            it.next()
    return regions, labels


def compare(path_a, path_b):
    """([(layer, datatype, area_um2, polygons, (x1, y1, x2, y2) um)], labels only in a,
    labels only in b)."""
    (la, ca), (lb, cb) = top(path_a), top(path_b)
    if abs(la.dbu - lb.dbu) > 1e-12:
        raise GdsError(f"database units differ: {la.dbu} and {lb.dbu}")
    ra, ta = shapes(la, ca)
    rb, tb = shapes(lb, cb)
    layers = []
    for key in sorted(set(ra) | set(rb)):
        x = ra.get(key, db.Region()) ^ rb.get(key, db.Region())
        if not x.is_empty():
            b = x.bbox()
            layers.append((*key, x.area() * la.dbu ** 2, x.count(),
                           (b.left * la.dbu, b.bottom * la.dbu, b.right * la.dbu, b.top * la.dbu)))
    return layers, sorted(ta - tb), sorted(tb - ta)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        layers, only_a, only_b = compare(argv[1], argv[2])
    except GdsError as e:
        print(f"xor_check: {e}", file=sys.stderr)
        return 2
    for layer, datatype, area, count, (x1, y1, x2, y2) in layers:
        print(f"layer {layer}/{datatype}: XOR {area:.6f} um2 in {count} polygons, "
              f"within ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
    for name, labels in ((argv[1], only_a), (argv[2], only_b)):
        for layer, datatype, text, x, y in labels:
            print(f"label {text!r} on {layer}/{datatype} at ({x}, {y}) dbu only in {name}")
    if layers or only_a or only_b:
        print(f"XOR DIFFERS: {len(layers)} layers, {len(only_a) + len(only_b)} labels")
        return 1
    print("XOR EMPTY")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
