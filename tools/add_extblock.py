"""Add the EXTBlock layer (111/0) over every rppd that Magic wrote into a GDS file."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
            cell.shapes(block).insert(region.sized(margin))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
