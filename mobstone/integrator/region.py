# ----------------------------------------------------------------------------
# region.py   GDS and picture of a region cell
# ----------------------------------------------------------------------------

import pathlib


def write_gds(layout, cell, folder, name):
    """Write the region's GDS into folder and print its size; the path written."""
    out = pathlib.Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    layout.write(str(path))
    frame = cell.dbbox()
    print(f"wrote {path}, {frame.width():.2f} x {frame.height():.2f} um")
    return path


def plot_gds(gds, path, width, height):
    """Picture of a written GDS, every level of hierarchy shown."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)
    print(f"wrote {path}")
