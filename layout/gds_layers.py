# Implant blocks for Magic's IHP resistors

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise SystemExit(f"gds_layers: {path} cannot be read as GDS: {str(problem).splitlines()[0]}")
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # Copy each resistor's pSD onto the layers that Magic leaves out
    count = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            raise SystemExit(f"gds_layers: {cell.name} has no pSD")
        layers = [extblock, nsd] if kind == "rhigh" else [extblock]
        for layer in layers:
            cell.shapes(layer).insert(region - db.Region(cell.shapes(layer)))
        count += 1

    layout.write(path)
    print(f"gds_layers: {count} resistor cells of {path} carry EXTBlock and nSD")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gds_layers.py FILE.gds")
    main(sys.argv[1])
