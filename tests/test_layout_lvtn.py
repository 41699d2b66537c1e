import sys
from pathlib import Path

import pytest

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import lipari_core  # noqa: E402


def two_fingers(space_left, space_right=1.0):
    """An lvt finger with lvtn drawn around it and a standard finger on each side, their gates
    space_left and space_right um from the lvtn edges; poly 0.15 um, diffusion 0.42 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*lipari_core.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    box("diff", -3.0, 0, 3.0, 0.42)
    box("poly", -0.075, -0.13, 0.075, 0.55)          # lvt gate
    box("lvtn", -0.4, -0.18, 0.4, 0.6)
    box("poly", -0.4 - space_left - 0.15, -0.13, -0.4 - space_left, 0.55)
    box("poly", 0.4 + space_right, -0.13, 0.4 + space_right + 0.15, 0.55)
    return layout, cell


def test_gate_at_the_rule_passes():
    layout, cell = two_fingers(0.18, 0.18)
    assert lipari_core.lvtn_gate_space(layout, cell) == []


@pytest.mark.parametrize("left, right, x", [(0.17, 1.0, -0.485), (1.0, 0.17, 0.485), (0.0, 1.0, -0.4)])
def test_gate_too_near_is_found_on_either_side(left, right, x):
    layout, cell = two_fingers(left, right)
    near = lipari_core.lvtn_gate_space(layout, cell)
    assert len(near) == 1
    assert near[0][0] == pytest.approx(x, abs=0.01)


def test_gate_inside_lvtn_is_not_a_miss():
    layout, cell = two_fingers(2.0, 2.0)
    assert lipari_core.lvtn_gate_space(layout, cell) == []


def test_a_cell_with_no_gate_fails():
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*lipari_core.LAYERS["lvtn"])).insert(db.DBox(0, 0, 1, 1))
    with pytest.raises(ValueError):
        lipari_core.lvtn_gate_space(layout, cell)

