"""The two GDS steps that Magic can't do itself for the DCO's layout (layout/dco.tcl).

    kit_gds.py cells OUT.gds   the kit's bipolar cells, to be read by Magic after `gds readonly true`:
                               npn13G2 and npn13G2V (Nx=1, le=1 um) from the kit's sg13g2_pr.gds, and
                               npn13G2V_nx2 (Nx=2, le=1 um) from the kit's KLayout PCell, which draws
                               Nx=1 exactly as the kit's cell.
    kit_gds.py fix GDS...      adds the layers that Magic leaves out of its rppd and rhigh cells
                               (rppd_*, rhigh_*, as Magic's generator names them), in place:
                               pSD (14/0) over the resistor again, EXTBlock (111/0) over it (the poly grown by
                               0.18 um) and SalBlock, and on rhigh nSD (7/0) over the implant,
                               as the kit's own rppd and rhigh cells have them.
"""
import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"


def cells(out):
    lib_dir = KIT + "/libs.tech/klayout/python"
    sys.path[:0] = [lib_dir, lib_dir + "/pycell4klayout-api/source/python"]
    import pya  # noqa: F401  (the kit's PCell library registers itself through pya)
    import sg13g2_pycell_lib  # noqa: F401
    layout = db.Layout()
    layout.dbu = 0.001
    kit = db.Layout()
    kit.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    for name in ("npn13G2", "npn13G2V"):
        layout.create_cell(name).copy_tree(kit.cell(name))
    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration("npn13G2V")
    params = {p.name: p.default for p in declaration.get_parameters()} | {"Nx": 2, "le": "1.0u"}
    variant = layout.create_cell("npn13G2V", "SG13_dev", params)
    layout.create_cell("npn13G2V_nx2").copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.write(out)


def fix(path):
    layout = db.Layout()
    layout.read(path)
    poly, body, salblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(28, 0)
    psd, extblock, nsd = layout.layer(14, 0), layout.layer(111, 0), layout.layer(7, 0)
    grow = round(0.18 / layout.dbu)
    done = []
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # The implant over the resistor, as Magic draws pSD there: its poly (heads and body)
        # grown by 0.18 um. Magic writes that pSD only the first time it writes the cell in a
        # session (a second `gds write` leaves it out), so it is drawn again here.
        implant = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).sized(grow).merged()
        if implant.is_empty():
            raise SystemExit(f"{cell.name} has no poly")
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(implant)
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        if kind == "rhigh":
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(implant)
        done.append(cell.name)
    layout.write(path)
    print(f"{path}: EXTBlock added to {len(done)} resistor cells")


if __name__ == "__main__":
    if sys.argv[1:2] == ["cells"] and len(sys.argv) == 3:
        cells(sys.argv[2])
    elif sys.argv[1:2] == ["fix"]:
        for name in sys.argv[2:]:
            fix(name)
    else:
        raise SystemExit(__doc__)
