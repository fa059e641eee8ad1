# ----------------------------------------------------------------------------
# gdsfile.py   read one cell of a layout for a check
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as kdb


def load(path, cell_name, error):
    """Layout and cell from a file; raises `error` for a missing or unreadable file or cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: not a readable layout ({str(problem).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell
