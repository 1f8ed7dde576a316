import os

import klayout.lay as lay

GDS = 'build/gds/core.gds'
PNG = 'doc/img/core.png'
SHOWN = {(31, 0), (32, 0), (1, 0), (5, 0), (128, 0), (30, 0), (50, 0), (36, 0)}   # wells, devices, resistors, tracks, lanes, MIM

view = lay.LayoutView()
view.load_layout(GDS, 'sg13g2')
view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.dither_pattern = 1 if layer.source_layer in (31, 32, 36) else layer.dither_pattern
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image(PNG, 900, 760)
print(f'{PNG}: {os.path.getsize(PNG) // 1024} kB')
