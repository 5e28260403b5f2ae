import argparse
import json
import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
SUBGND = (250, 0)
PORT_LAYERS = ((201, 0), (202, 0))

# ring well clear of the coil, so its image current does not load the turns
RING_GAP = 50.0
RING_WIDTH = 20.0


def draw(width, space, diameter, turns, gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("spiral")
    coil = layout.create_cell("inductor2", "SG13_dev",
                              {"w": f"{width}u", "s": f"{space}u", "d": f"{diameter}u", "nr_r": turns})
    if coil is None:
        raise SystemExit("draw_spiral: the kit's inductor2 pcell did not load")
    top.insert(db.CellInstArray(coil.cell_index(), db.Trans()))

    def region(layer, datatype):
        return db.Region(coil.begin_shapes_rec(layout.layer(layer, datatype)))

    metal = (region(*TOPMETAL2) + region(*TOPMETAL1)).bbox().to_dtype(layout.dbu)
    turns_box = region(*TOPMETAL2).bbox().to_dtype(layout.dbu)

    # one turn has its pins on topmetal2, more turns on topmetal1
    lead_layer, lead_name = (TOPMETAL2, "TopMetal2") if turns == 1 else (TOPMETAL1, "TopMetal1")
    pins = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region(lead_layer[0], 2).each()),
                  key=lambda box: box.left)
    if len(pins) != 2:
        raise SystemExit(f"draw_spiral: expected two {lead_name} pins, found {len(pins)}")

    # subgnd ring around the coil, never under it
    inner = db.DBox(metal.left - RING_GAP, min(metal.bottom, pins[0].bottom) - RING_GAP,
                    metal.right + RING_GAP, metal.top + RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    top.shapes(layout.layer(*SUBGND)).insert(ring)

    # leads down to the ring, ports where they cross it
    for pin, port_layer in zip(pins, PORT_LAYERS):
        lead = db.DBox(pin.left, outer.bottom, pin.right, pin.top)
        top.shapes(layout.layer(*lead_layer)).insert(lead)
        port = db.DBox(pin.left, outer.bottom, pin.right, inner.bottom)
        top.shapes(layout.layer(*port_layer)).insert(port)

    top.flatten(-1, True)
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    layout.write(gds)

    geometry = {"width_um": width, "space_um": space, "diameter_um": diameter, "turns": turns,
                "coil_um": [round(turns_box.width(), 1), round(turns_box.height(), 1)],
                "lead_um": round(pin.top - inner.bottom, 1), "lead_layer": lead_name}
    with open(os.path.join(os.path.dirname(os.path.abspath(gds)), "spiral.json"), "w") as file:
        json.dump(geometry, file, indent=1)
    print(f"{gds}: coil {turns_box.width():.1f} x {turns_box.height():.1f} um, ring {outer.width():.1f} x {outer.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description="draw the kit's inductor2 with a subgnd ring and two ports")
    parser.add_argument("--width", type=float, required=True, help="track width, um")
    parser.add_argument("--space", type=float, required=True, help="track spacing, um")
    parser.add_argument("--diameter", type=float, required=True, help="inductor2 diameter d, um")
    parser.add_argument("--turns", type=int, required=True)
    parser.add_argument("--out", required=True, help="GDS file to write; spiral.json goes beside it")
    arguments = parser.parse_args()
    draw(arguments.width, arguments.space, arguments.diameter, arguments.turns, arguments.out)


if __name__ == "__main__":
    main()
