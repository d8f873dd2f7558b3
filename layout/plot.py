"""Sensor column layout picture.

Writes doc/plots/sensor_column_layout.png from build/layout/sensor_column.gds:
klayout -zz -r layout/plot.py (make layout-plot).
"""

import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sensor_column.gds"
PNG = ROOT / "doc" / "plots" / "sensor_column_layout.png"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Rows 0 to 2 and the devices below them, then the whole column
VIEWS = ((-9.5, -15.5, 9.5, 10.5, 560, 770), (None, None, None, None, 300, 770))

if not GDS.is_file():
    raise SystemExit(f"plot: {GDS} is missing; run make layout first")
if not LAYERS.is_file():
    raise SystemExit(f"plot: {LAYERS} is missing")

# render both views
view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
images = []
for x0, y0, x1, y1, width, height in VIEWS:
    if x0 is None:
        view.zoom_fit()
    else:
        view.zoom_box(pya.DBox(x0, y0, x1, y1))
    images.append(view.get_pixels_with_options(width, height))

# put them side by side
canvas = pya.PixelBuffer(sum(image.width() for image in images), max(image.height() for image in images))
canvas.fill(0xffffff)
left = 0
for image in images:
    for y in range(image.height()):
        for x in range(image.width()):
            canvas.set_pixel(left + x, y, image.pixel(x, y))
    left += image.width()
PNG.parent.mkdir(parents=True, exist_ok=True)
canvas.write_png(str(PNG))
print(f"plot: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")
