# EXTBlock over every rppd of a GDS file, which Magic does not write
# usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    layers = {pair: layout.find_layer(*pair) for pair in (POLYRES, PSD, SALBLOCK)}
    if layers[POLYRES] is None:
        sys.exit(f"extblock: {source} has no rppd (no PolyRes {POLYRES[0]}/{POLYRES[1]})")
    extblock = layout.layer(*EXTBLOCK)

    # The kit's rppd cell covers its pSD and SalBlock together.
    marked = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(layers[POLYRES]))
        if body.is_empty():
            continue
        cover = db.Region()
        for pair in (PSD, SALBLOCK):
            if layers[pair] is None:
                sys.exit(f"extblock: {source}: rppd cell {cell.name} has no {pair[0]}/{pair[1]}")
            cover += db.Region(cell.shapes(layers[pair]))
        cover.merge()
        if not (body - cover).is_empty():
            sys.exit(f"extblock: {source}: rppd cell {cell.name} has PolyRes outside its pSD and SalBlock")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(cover)
        marked += 1

    # no clock dates, so that the same sources give the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(target, options)
    print(f"extblock: {marked} rppd cells marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
