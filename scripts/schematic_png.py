"""Picture of a schematic"""

import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# xschem layer classes and text colours, recoloured for a white page
COLOURS = {"l1": 0x0044AA, "l4": 0x000000, "l5": 0xBB2200}
TEXT_COLOURS = {"#00ccee": 0x0044AA, "#aaaa00": 0x666666, "#cccccc": 0x000000, "#ff0000": 0xBB2200}
TEXT_DEFAULT = 0x000000
# xschem fits the drawing into a 1000 x 700 page, and the view draws every text in its own fixed screen
# font, so six pixels a page unit keep the labels readable beside the devices
PIXELS_PER_UNIT = 6.0
LINE_WIDTH = 0.12


def path_points(data):
    """Split an SVG path of M, L, A and z commands into polylines."""
    polylines, current = [], []
    for command, arguments in re.findall(r"([MLAz])([^MLAz]*)", data):
        numbers = [float(v) for v in re.findall(r"-?[\d.]+(?:e-?\d+)?", arguments)]
        if command == "M":
            if len(current) > 1:
                polylines.append((current, False))
            current = [(numbers[0], numbers[1])]
        elif command == "L":
            current.append((numbers[0], numbers[1]))
        elif command == "A":
            # draw an arc as its chord, which is enough for the gate bubbles
            current.append((numbers[-2], numbers[-1]))
        elif command == "z":
            polylines.append((current, True))
            current = []
    if len(current) > 1:
        polylines.append((current, False))
    return polylines


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: schematic_png.py CELL.svg OUT.png")
    svg, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not svg.is_file():
        raise SystemExit(f"error: no picture at {svg}")
    source = svg.read_text()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    layers = {}

    def layer(colour):
        if colour not in layers:
            layers[colour] = layout.layer(len(layers) + 1, 0)
        return layers[colour]

    # draw the lines of wires, symbols and pins, flipping y
    paths = re.findall(r'<path class="(l\d+)" d="([^"]*)"', source)
    for css_class, data in paths:
        if css_class not in COLOURS:
            continue
        target = top.shapes(layer(COLOURS[css_class]))
        for points, closed in path_points(data):
            points = [db.DPoint(x, -y) for x, y in points]
            if closed:
                points.append(points[0])
            target.insert(db.DPath(points, LINE_WIDTH))

    # place the texts, which the view draws in its own screen font
    texts = re.findall(r'<text fill="(#[0-9a-f]+)"[^>]*font-size="([\d.]+)"[^>]*'
                       r'transform="translate\(([-\d.]+), ([-\d.]+)\)"[^>]*>([^<]*)</text>', source)
    for fill, size, x, y, string in texts:
        string = string.replace("&lt;", "<").replace("&gt;", ">").replace("&amp;", "&")
        if not string.strip():
            continue
        text = db.DText(string, db.DTrans(db.DVector(float(x), -float(y))), float(size), 0)
        top.shapes(layer(TEXT_COLOURS.get(fill, TEXT_DEFAULT))).insert(text)
    print(f"schematic_png: {len(paths)} paths and {len(texts)} texts from {svg.name}")

    # colour each layer as a solid line
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.create_layout(False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = "TOP"
    for colour, number in layers.items():
        node = lay.LayerPropertiesNode()
        info = layout.get_info(number)
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    # render the whole page
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = int(box.width() * PIXELS_PER_UNIT)
    height = int(box.height() * PIXELS_PER_UNIT)
    view.save_image(str(png), width, height)
    print(f"schematic_png: {width} x {height} pixels to {png}")


if __name__ == "__main__":
    main()
