"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic, which leaves it out.

Usage: python3 layout/extblock.py GDS
Without the marker the kit's extraction does not see the resistor. The body is the resistor cell's SalBlock (28/0).
"""

import sys

import klayout.db as db

EXTBLOCK, SALBLOCK = (111, 0), (28, 0)


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    marked = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            body = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
            if body.is_empty():
                print(f"extblock: {cell.name} has no SalBlock body", file=sys.stderr)
                return 1
            cell.shapes(layout.layer(*EXTBLOCK)).insert(body)
            marked += 1
    layout.write(argv[1])
    print(f"extblock: {marked} rppd cells marked in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
