import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def mend(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if body.is_empty():
        print(f"extblock: no rppd body in {source}")
    block = body.sized(int(round(GROWTH_UM / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {body.count()} rppd bodies blocked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    mend(sys.argv[1], sys.argv[2])
