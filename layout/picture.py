# Picture of the sense slice for the documentation, in KLayout's batch mode:
#   klayout -b -r layout/picture.py -rd gds=build/gds/sense_slice.gds -rd png=doc/slice_layout.png
# The whole column on the left, the periphery and the two lowest rows on the right.
import os

import pya

HEIGHT = 1100
GAP = 8
PANELS = ((-0.5, -37.9, 13.4, 207.6), (-0.5, -37.9, 13.4, 7.0))    # um: left, bottom, right, top
LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

images = []
for left, bottom, right, top in PANELS:
    width = round(HEIGHT * (right - left) / (top - bottom))
    view.zoom_box(pya.DBox(left, bottom, right, top))
    images.append(view.get_pixels(width, HEIGHT))

picture = pya.PixelBuffer(sum(image.width() for image in images) + GAP * (len(images) - 1), HEIGHT)
picture.fill(0xffffffff)
offset = 0
for image in images:
    for y in range(HEIGHT):
        for x in range(image.width()):
            picture.set_pixel(offset + x, y, image.pixel(x, y))
    offset += image.width() + GAP
picture.write_png(png)
