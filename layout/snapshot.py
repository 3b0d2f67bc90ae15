"""Render each drawn leaf to a small PNG: snapshot.py GDS_FOLDER PNG_FOLDER [CELL ...]"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (64, 18): 0x404040, (64, 20): 0x3060c0, (65, 20): 0x20a020, (65, 44): 0x70d070,
    (66, 20): 0xd03030, (66, 13): 0xff9000, (67, 20): 0xa060d0, (68, 20): 0x2090e0,
    (69, 20): 0xe0c020, (70, 20): 0x20c0c0, (71, 20): 0xc040a0, (89, 44): 0x806040,
}


def snapshot(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in COLOURS:
            continue
        node = lay.LayerProperties()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = COLOURS[(info.layer, info.datatype)]
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(str(png), width, height)


def main(argv):
    folder, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    names = argv[3:] or [path.stem for path in sorted(folder.glob("lna_*.gds"))]
    for name in names:
        snapshot(folder / f"{name}.gds", out / f"{name}.png")


if __name__ == "__main__":
    main(sys.argv)
