import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# fill layers and markers that only hide the devices
HIDDEN = {(1, 0), (5, 0), (7, 0), (14, 0), (31, 0), (36, 0), (129, 0), (126, 0), (125, 0)}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 1
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        print(f"plot_layout: no layout at {source}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()

    # the row is about 36 times longer than tall, so it is drawn in two halves
    cell = view.active_cellview().cell
    box = cell.dbbox()
    half = box.width() / 2
    images = []
    for start in (box.left, box.left + half):
        view.zoom_box(db.DBox(start, box.bottom, start + half, box.top))
        images.append(view.get_pixels_with_options(1800, 120))
    canvas = lay.PixelBuffer(1800, 250)
    canvas.fill(0xffffffff)
    for row, image in enumerate(images):
        for y in range(120):
            for x in range(1800):
                canvas.set_pixel(x, y + row * 130, image.pixel(x, y))
    canvas.write_png(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
