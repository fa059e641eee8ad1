# ----------------------------------------------------------------------------
# test_ota_rings.py   guard rings of the OTA's layout
# ----------------------------------------------------------------------------

import pytest

from mobstone import draw
from mobstone.checks import ringcheck
from mobstone.integrator import ota_layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout = draw.new_layout()
    ota_layout.ota(layout)
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    layout.write(str(path))
    rings = sorted(cell.name for cell in layout.each_cell() if cell.name.startswith(("pring_", "nring_")))
    return path, rings


def test_every_group_is_ringed(drawn):
    _, rings = drawn
    # pair, sinks, sources, both cascode rows and the CMFB block
    assert len(rings) >= 6


def test_every_ring_is_closed_and_contacted(drawn):
    path, rings = drawn
    for name in rings:
        ringcheck.check(path, name)
