import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn from the bottom up so the plates and top metal stay readable
LAYERS = [
    ((1, 0), 0x2e8b57, "Activ"),
    ((5, 0), 0xd62728, "GatPoly"),
    ((128, 0), 0x9467bd, "PolyRes"),
    ((8, 0), 0x1f77b4, "Metal1"),
    ((10, 0), 0xff7f0e, "Metal2"),
    ((30, 0), 0x17becf, "Metal3"),
    ((50, 0), 0xbcbd22, "Metal4"),
    ((67, 0), 0x8c564b, "Metal5"),
    ((36, 0), 0xe377c2, "MIM"),
    ((126, 0), 0x7f7f7f, "TopMetal1"),
]

# pin names, leader lines and the scale bar go on a layer that the GDS must not use
NOTES = (1000, 0)
TEXT_UM = 9.0
CHARACTER_UM = TEXT_UM
GAP_UM = 8.0
LEADER_UM = 12.0
SCALE_STEPS_UM = (10, 20, 50, 100, 200, 500, 1000)


def take_pins(layout, top):
    # only the top cell's labels are kept, so the device and block labels inside the cells go
    pins = []
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            texts = list(shapes.each(db.Shapes.STexts))
            if cell.cell_index() == top.cell_index():
                pins += [(text.text_string, text.text_dtrans.disp) for text in texts]
            for text in texts:
                shapes.erase(text)
    return pins


def spread(centres, widths):
    # place labels along a line as near their pins as their widths allow, as clusters
    clusters = []
    for index in sorted(range(len(centres)), key=lambda index: centres[index]):
        clusters.append([index])
        while len(clusters) > 1 and crowded(clusters[-2], clusters[-1], centres, widths):
            clusters[-2:] = [clusters[-2] + clusters[-1]]
    placed = {}
    for cluster in clusters:
        placed.update(place(cluster, centres, widths))
    return [placed[index] for index in range(len(centres))]


def crowded(before, after, centres, widths):
    last = place(before, centres, widths)[before[-1]]
    first = place(after, centres, widths)[after[0]]
    return first - last < (widths[before[-1]] + widths[after[0]]) / 2 + GAP_UM


def place(cluster, centres, widths):
    offsets = [0.0]
    for before, after in zip(cluster, cluster[1:]):
        offsets.append(offsets[-1] + (widths[before] + widths[after]) / 2 + GAP_UM)
    start = sum(centres[index] - offset for index, offset in zip(cluster, offsets)) / len(cluster)
    return {index: start + offset for index, offset in zip(cluster, offsets)}


def text_box(text):
    # klayout gives a text no extent, so it is estimated from the font's proportions
    width, height = len(text.string) * CHARACTER_UM, TEXT_UM
    x = text.x - {db.HAlign.HAlignLeft: 0, db.HAlign.HAlignCenter: width / 2,
                  db.HAlign.HAlignRight: width}.get(text.halign, 0)
    y = text.y - {db.VAlign.VAlignBottom: 0, db.VAlign.VAlignCenter: height / 2,
                  db.VAlign.VAlignTop: height}.get(text.valign, 0)
    return db.DBox(x, y, x + width, y + height).enlarged(4.0, 4.0)


def edge_of(point, box):
    distances = {
        "left": point.x - box.left, "right": box.right - point.x,
        "bottom": point.y - box.bottom, "top": box.top - point.y,
    }
    return min(distances, key=distances.get)


def label_pins(top, notes, pins, box):
    # each pin name sits outside the edge it leaves by, joined to its pin by a leader
    reach = box.dup()
    for edge in ("left", "right", "bottom", "top"):
        group = [(name, point) for name, point in pins if edge_of(point, box) == edge]
        if not group:
            continue
        along_x = edge in ("bottom", "top")
        centres = [point.x if along_x else point.y for _, point in group]
        widths = [len(name) * CHARACTER_UM if along_x else TEXT_UM for name, _ in group]
        for (name, point), position in zip(group, spread(centres, widths)):
            sign = -1 if edge in ("left", "bottom") else 1
            if along_x:
                end = db.DPoint(position, (box.top if sign > 0 else box.bottom) + sign * LEADER_UM)
                text = db.DText(name, db.DTrans(db.DVector(end.x, end.y + sign * 1.0)))
                text.halign = db.HAlign.HAlignCenter
                text.valign = db.VAlign.VAlignBottom if sign > 0 else db.VAlign.VAlignTop
            else:
                end = db.DPoint((box.right if sign > 0 else box.left) + sign * LEADER_UM, position)
                text = db.DText(name, db.DTrans(db.DVector(end.x + sign * 1.5, end.y)))
                text.halign = db.HAlign.HAlignLeft if sign > 0 else db.HAlign.HAlignRight
                text.valign = db.VAlign.VAlignCenter
            text.size = TEXT_UM
            top.shapes(notes).insert(db.DPath([point, end], 0.8))
            top.shapes(notes).insert(text)
            reach += text_box(text)
    return reach


def scale_bar(top, notes, box):
    # the longest round length that fits in a fifth of the core's width
    length = max(step for step in SCALE_STEPS_UM if step <= box.width() / 5)
    y = box.bottom - 6 * TEXT_UM
    bar = db.DBox(box.left, y, box.left + length, y + 2.0)
    text = db.DText(f"{length} um", db.DTrans(db.DVector(bar.right + 2 * GAP_UM, bar.center().y)))
    text.size = TEXT_UM
    text.valign = db.VAlign.VAlignCenter
    top.shapes(notes).insert(bar)
    top.shapes(notes).insert(text)
    return bar.enlarged(2.0, 2.0) + text_box(text)


def add_layer(view, source, colour, name, dither=5):
    properties = lay.LayerPropertiesNode()
    properties.source = source
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)


def render(source, target, width=800):
    layout = db.Layout(True)
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    if layout.find_layer(*NOTES) is not None:
        sys.exit(f"picture: {source} uses layer {NOTES[0]}/{NOTES[1]}, kept for the pin names")
    notes = layout.layer(*NOTES)
    reach = label_pins(top, notes, take_pins(layout, top), box)
    reach += scale_bar(top, notes, box)

    view = lay.LayoutView()
    view.show_layout(layout, False)

    for (layer, datatype), colour, name in LAYERS:
        add_layer(view, f"{layer}/{datatype}@1", colour, name)
    add_layer(view, f"{NOTES[0]}/{NOTES[1]}@1", 0x000000, "notes", dither=0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_box(reach)
    height = int(width * reach.height() / reach.width())
    view.save_image(target, width, height)
    print(f"picture: {box.width():.1f} x {box.height():.1f} um written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
