# Layers of the cells of a GDS, and small GDS files for the tests of the layer step

import sys

import klayout.db as db

PSD = (14, 0)


def listing(path):
    """Print the merged area in um2 of every layer that each cell holds itself, one line a cell and layer"""
    layout = db.Layout()
    layout.read(path)
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        for index in layout.layer_indexes():
            shapes = db.Region(cell.shapes(index)).merged()
            if shapes.is_empty():
                continue
            info = layout.get_info(index)
            print(f"{cell.name} {info.layer}/{info.datatype} {shapes.area() * layout.dbu ** 2:.4f}")


def resistors(path, kind):
    """Write a top cell over an rhigh, an rppd and a cap_cmim cell: each resistor holds pSD, the rhigh a strip of
    nSD over half of it, and where kind is no_psd the rppd holds no pSD"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rhigh = layout.create_cell("rhigh_T")
    rppd = layout.create_cell("rppd_T")
    cap = layout.create_cell("cap_cmim_T")
    rhigh.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 1, 4))
    rhigh.shapes(layout.layer(7, 0)).insert(db.DBox(0, 0, 1, 2))
    if kind != "no_psd":
        rppd.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 2, 3))
    cap.shapes(layout.layer(36, 0)).insert(db.DBox(0, 0, 5, 5))
    for index, child in enumerate((rhigh, rppd, cap)):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0 * index, 0.0)))
    layout.write(path)


def bounds(path):
    """Print the bounding box in um of the top cell of a GDS, every layer included"""
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "list":
        listing(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "bounds":
        bounds(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "resistors" and sys.argv[3] in ("plain", "no_psd"):
        resistors(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit("usage: gds_cells.py list|bounds FILE.gds | gds_cells.py resistors FILE.gds plain|no_psd")
