# ----------------------------------------------------------------------------
# build.py   write GDS and LEF of catalogue cells
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from mobstone import catalogue, draw, lef


def build_cell(entry, gds_folder, lef_folder):
    layout = draw.new_layout()
    cell = entry.build(layout)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    gds_path = gds_folder / f"{entry.name}.gds"
    layout.write(str(gds_path))
    (lef_folder / f"{entry.name}.lef").write_text(lef.write(cell))
    report = [f"pattern {cell.property('pattern')}"] if cell.property("pattern") else []
    if cell.property("offsets"):
        report.append(f"centroid offsets {cell.property('offsets')}")
    return gds_path, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write GDS and LEF of catalogue cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="build", help="build folder")
    options = parser.parse_args(argv)

    names = options.cells or catalogue.names()
    unknown = [name for name in names if name not in catalogue.CELLS]
    if unknown:
        parser.error(f"not in the catalogue: {' '.join(unknown)}")
    out = pathlib.Path(options.out)
    for name in names:
        path, report = build_cell(catalogue.CELLS[name], out / "gds", out / "lef")
        print(", ".join([f"wrote {path}"] + report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
