import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import tdc_channel  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "tdc_channel.gds")
PNG = os.path.join(ROOT, "doc", "tdc_channel_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn device and wiring layers by their names in sg13g2.lyp; fill, marker and text layers would hide the devices
SHOWN = ("NWell", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

WIDTH, HEIGHT = 900, 1040
MARK_COLOR = 0xd4007a
MARK_GAP = 0.6
LABEL_HEIGHT = 9.0
LABEL_MARGIN = 2.0


class PictureError(Exception):
    pass


def c1_units():
    """Lower-left corners in um of the cap_cmim units that layout/tdc_channel.py gives to C1."""
    return [tdc_channel.cap_origin(i, j) for i in range(tdc_channel.CAP_UNITS) for j in range(tdc_channel.CAP_UNITS)
            if tdc_channel.cap_role(i, j) == "c1"]


def unit_boxes(layout, origins):
    """The drawn extent of the cmim instance at each origin, so that a stale GDS cannot be marked."""
    top = layout.cell("tdc_channel")
    if top is None:
        raise PictureError("the GDS has no cell tdc_channel")
    placed = {(instance.trans.disp.x, instance.trans.disp.y): instance.dbbox()
              for instance in top.each_inst() if instance.cell.basic_name() == "cmim"}
    wanted = [(round(x / layout.dbu), round(y / layout.dbu)) for x, y in origins]
    missing = [f"({x:g}, {y:g})" for (x, y), key in zip(origins, wanted) if key not in placed]
    if missing:
        raise PictureError(f"no cmim unit at {', '.join(missing)} um, where layout/tdc_channel.py places C1")
    return [placed[origin] for origin in wanted]


def show_kit_layers(view):
    view.load_layer_props(LAYER_PROPERTIES)
    wanted = {f"{name}.drawing" for name in SHOWN}
    found = set()
    for layer in view.each_layer():
        layer.visible = layer.name in wanted
        found.add(layer.name)
    if wanted - found:
        raise PictureError(f"{LAYER_PROPERTIES} lacks {sorted(wanted - found)}")


# marks on a layout of their own, so nothing is added to the channel's cellview
def mark_units(view, boxes):
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    cell = layout.create_cell("marks")
    view.select_cell(cell.cell_index(), index)

    frame = layout.layer(1, 0)
    for box in boxes:
        cell.shapes(frame).insert(box.enlarged(MARK_GAP, MARK_GAP))

    # label on a white plate at the units' centre
    bounds = db.DBox()
    for box in boxes:
        bounds += box
    generator = db.TextGenerator.default_generator()
    letters = generator.text("C1", layout.dbu, LABEL_HEIGHT / generator.dheight())
    letters.move(bounds.to_itype(layout.dbu).center() - letters.bbox().center())
    cell.shapes(layout.layer(2, 0)).insert(letters.bbox().enlarged(int(round(LABEL_MARGIN / layout.dbu))))
    cell.shapes(layout.layer(3, 0)).insert(letters)

    # outline, plate and letters; dither pattern 1 is hollow, 0 solid
    for number, color, pattern, width in ((1, MARK_COLOR, 1, 3), (2, 0xffffff, 0, 1), (3, MARK_COLOR, 0, 1)):
        properties = lay.LayerProperties()
        properties.source_layer, properties.source_datatype, properties.source_cellview = number, 0, index
        properties.frame_color = properties.fill_color = color
        properties.dither_pattern = pattern
        properties.width = width
        view.insert_layer(view.end_layers(), properties)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    if not os.path.isfile(gds):
        raise PictureError(f"no such file: {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    boxes = unit_boxes(view.cellview(0).layout(), c1_units())
    show_kit_layers(view)
    mark_units(view, boxes)
    view.max_hier()
    view.zoom_fit()
    # the last argument is monochrome; true draws every layer as a white outline on black
    view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 1, 0, db.DBox(), False)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except PictureError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
