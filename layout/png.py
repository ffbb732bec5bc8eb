"""Picture of the drawn cco2 for the datasheet: python3 layout/png.py GDS PNG.

Shows the layers that tell the floorplan (nwell, diffusion, poly, metal1 to metal3), flattened,
at a size that keeps the file small (well under 200 kB)."""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (fill colour, frame colour, dither pattern index)
LAYERS = {
    (64, 20): (0x8fb0d0, 0x5080b0, 1),    # nwell
    (65, 20): (0x40a040, 0x208020, 0),    # diffusion
    (65, 44): (0x70c070, 0x40a040, 0),    # taps
    (66, 20): (0xd04040, 0xa02020, 0),    # poly
    (68, 20): (0x4060ff, 0x2040c0, 2),    # metal1
    (69, 20): (0xd0a000, 0xa07000, 3),    # metal2
    (70, 20): (0xb040d0, 0x8020a0, 4),    # metal3
}


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    ly = view.cellview(0).layout()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key not in LAYERS:
            continue
        fill, frame, dither = LAYERS[key]
        p = lay.LayerProperties()
        p.source = '%d/%d@1' % key
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        view.insert_layer(view.end_layers(), p)
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / box.width() * 1.1))
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: python3 layout/png.py GDS PNG')
    main(sys.argv[1], sys.argv[2])
