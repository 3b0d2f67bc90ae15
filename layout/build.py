"""Draw the leaves into one GDS file each: build.py FOLDER [CELL ...]"""

import importlib
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))

CELLS = ["lna_stage1", "lna_stage2", "lna_bias", "lna_decap", "lna_bypass"]


def main(argv):
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or CELLS:
        drawing = importlib.import_module(name).draw()
        drawing.write(folder / f"{name}.gds")
        box = drawing.bbox()
        print(f"{name}: {box.width:.1f} x {box.height:.1f} um")


if __name__ == "__main__":
    main(sys.argv)
