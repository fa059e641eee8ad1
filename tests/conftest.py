# ----------------------------------------------------------------------------
# conftest.py   fixtures shared by the bench tests
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench(folder, name):
    """Module of a bench script in benches/FOLDER, with that folder on the path for its own imports."""
    benches = ROOT / "benches" / folder
    path = benches / f"{name}.py"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    if str(benches) not in sys.path:
        sys.path.insert(0, str(benches))
    spec = importlib.util.spec_from_file_location(f"{folder}_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """Deck header of the typical corner from the kit's combined models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f"* header, tt 27 C\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    return path
