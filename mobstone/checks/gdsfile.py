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


def report(jobs, measure, error, what):
    """PASS or FAIL for each (path, cell) job and a closing count; 1 when any failed.

    measure(path, cell) returns the summary of a passing cell and raises
    `error` for a failing one. what completes the count, for example
    "rings checked".
    """
    failed = 0
    for path, cell_name in jobs:
        try:
            summary = measure(path, cell_name)
        except error as problem:
            failed += 1
            print(f"FAIL {cell_name}: {problem}")
            continue
        print(f"PASS {cell_name}: {summary}")
    print(f"{len(jobs)} {what}, {failed} failed")
    return 1 if failed else 0
