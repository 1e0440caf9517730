"""Add the EXTBlock layer that Magic leaves out of rppd: python3 layout/extblock.py IN.gds OUT.gds.

Each cell that holds a PolyRes body gets EXTBlock 0.18 um around its resistor poly (Rppd.d),
with gaps under 0.31 um closed (EXTB.b).
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(arguments[0])
    dbu = layout.dbu
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    enclosure = round(0.18 / dbu)
    closing = round(0.155 / dbu)
    touched = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (bodies + heads).merged().sized(enclosure).sized(closing).sized(-closing)
        cell.shapes(extblock).insert(block)
        touched += 1
    if touched == 0:
        print("extblock: no rppd body found", file=sys.stderr)
        return 1
    layout.write(arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
