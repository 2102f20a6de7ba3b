# ---------------------------------------------------------------------------
# plot.py    drawn layout rendered to a small PNG
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
BACKGROUND = "#ffffff"
OUTLINE = (255, 0)

# Wells, implants and markers hide the devices at this scale; only
# diffusion, poly, metals, vias and the MIM layer are drawn.
SHOWN = {
    OUTLINE, (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (89, 44),
}

# Fallback colours where the kit's layer properties do not load
FALLBACK = {
    (65, 20): 0x2e8b57, (66, 20): 0xd03030, (67, 20): 0x6a0dad, (68, 20): 0x1e64c8,
    (69, 20): 0xe07b00, (70, 20): 0x00a0a0, (71, 20): 0xb8860b, (72, 20): 0x808080,
    (89, 44): 0xff69b4,
}


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if root and path.is_file() else None


def layer_key(view, node):
    layout = view.cellview(node.source_cellview).layout()
    if node.layer_index() < 0:
        return None
    info = layout.get_info(node.layer_index())
    return (info.layer, info.datatype)


def style_layers(view, kit_colours):
    """Keep the drawn layers, hide the rest, and see through the metals."""
    for node in view.each_layer():
        key = layer_key(view, node)
        node.visible = key in SHOWN
        if key in FALLBACK and not kit_colours:
            node.fill_color = FALLBACK[key]
            node.frame_color = FALLBACK[key]
        if key in {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}:
            node.transparent = True


def outline_blocks(view):
    """Frame each placed block; kit device cells are left unframed."""
    cellview = view.cellview(0)
    layout, top = cellview.layout(), cellview.cell
    blocks = [each for each in top.each_inst() if not each.cell.name.startswith("sky130_")]
    if not blocks:
        return
    layer = layout.layer(*OUTLINE)
    width = max(top.dbbox().width(), top.dbbox().height()) / 400.0
    for each in blocks:
        box = each.dbbox()
        corners = [db.DPoint(box.left, box.bottom), db.DPoint(box.right, box.bottom),
                   db.DPoint(box.right, box.top), db.DPoint(box.left, box.top),
                   db.DPoint(box.left, box.bottom)]
        top.shapes(layer).insert(db.DPath(corners, width))
    frame = lay.LayerPropertiesNode()
    frame.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    frame.fill_color = frame.frame_color = 0x404040
    frame.dither_pattern = 0
    view.insert_layer(view.end_layers(), frame)


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = kit_layer_properties()
    if properties:
        view.load_layer_props(str(properties), True)
    style_layers(view, properties is not None)
    outline_blocks(view)
    view.max_hier()

    box = view.cellview(0).cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height_px = max(100, round(WIDTH_PX * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 1, 0, box, False)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"plot.py: no layout at {gds}")
    render(gds, png)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
