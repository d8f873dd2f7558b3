"""Layout pictures.

Writes doc/plots/sensor_column_layout.png and doc/plots/data_path_layout.png from the
GDS files in build/layout: klayout -zz -r layout/plot.py (make layout-plot).
"""

import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PLOTS = ROOT / "doc" / "plots"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Sensor column: rows 0 to 2 with the devices below them, then the whole column
COLUMN_VIEWS = ((-9.5, -15.5, 9.5, 10.5, 560, 770), (None, None, None, None, 300, 770))

# Data path: every block at one scale, side by side
DATA_PATH = ("bitcell", "precharge", "write_driver", "sense_amp")
PIXELS_PER_UM = 60
MARGIN_UM = 0.5


def view_of(gds):
    if not gds.is_file():
        raise SystemExit(f"plot: {gds} is missing; run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def side_by_side(images, path):
    canvas = pya.PixelBuffer(sum(image.width() for image in images) + 20 * (len(images) - 1),
                             max(image.height() for image in images))
    canvas.fill(0xffffff)
    left = 0
    for image in images:
        for y in range(image.height()):
            for x in range(image.width()):
                canvas.set_pixel(left + x, y, image.pixel(x, y))
        left += image.width() + 20
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write_png(str(path))
    print(f"plot: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


if not LAYERS.is_file():
    raise SystemExit(f"plot: {LAYERS} is missing")

# render the sensor column
view = view_of(BUILD / "sensor_column.gds")
images = []
for x0, y0, x1, y1, width, height in COLUMN_VIEWS:
    if x0 is None:
        view.zoom_fit()
    else:
        view.zoom_box(pya.DBox(x0, y0, x1, y1))
    images.append(view.get_pixels_with_options(width, height))
side_by_side(images, PLOTS / "sensor_column_layout.png")

# render the data-path blocks at one scale
images = []
for block in DATA_PATH:
    view = view_of(BUILD / f"{block}.gds")
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    images.append(view.get_pixels_with_options(round(box.width() * PIXELS_PER_UM),
                                               round(box.height() * PIXELS_PER_UM)))
    print(f"plot: {block} {box.width() - 2 * MARGIN_UM:.2f} x {box.height() - 2 * MARGIN_UM:.2f} um", flush=True)
side_by_side(images, PLOTS / "data_path_layout.png")
