# ==============================================================================
# test_check.py    Ring and dummy check on good and broken layouts
# ==============================================================================

import klayout.db as db
import pytest

from lustrum import catalog, draw
from lustrum.checks import rings
from lustrum.cli import main
from lustrum.primitives import guardring

POINT = catalog.CATALOG["diffpair_nmos_small"]


def write(cell, folder, name="cell"):
    path = folder / f"{name}.gds"
    draw.write(cell, path)
    return path


def cut(cell, name, box):
    """Remove a box from every shape of one layer of the cell."""
    index = draw.layer(cell.layout(), name)
    region = db.Region(cell.shapes(index)) - db.Region(db.Box(*[draw.to_dbu(v) for v in box]))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def right_side_slot(cell, height):
    """A slot `height` um tall through the right side of the cell's ring."""
    tap = db.Region(cell.shapes(draw.layer(cell.layout(), "tap"))).bbox()
    right = tap.right * draw.DBU
    middle = round(tap.center().y * draw.DBU, 3)
    width = guardring.ring_width()
    return (right - width - 0.01, middle, right + 0.01, middle + height)


def two_pairs(open_index):
    """Two guarded pairs side by side in one top cell, one of them with an open ring."""
    layout = draw.new_layout()
    top = draw.new_cell("two", layout)
    for index in range(2):
        cell = catalog.layout(POINT, layout)
        if index == open_index:
            for name in ("tap", "li", "met1"):
                cut(cell, name, right_side_slot(cell, 0.005))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(index * 20000, 0))))
    return top


# good layouts

@pytest.mark.parametrize("name", list(catalog.CATALOG))
def test_every_catalog_point_passes(name, tmp_path):
    path = write(catalog.layout(catalog.CATALOG[name]), tmp_path)
    assert rings.check(path) == []


def test_unbroken_ring_passes(tmp_path):
    cell = catalog.layout(POINT)
    assert rings.check(write(cell, tmp_path)) == []


# rings

@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_five_nanometre_gap_fails(layer, tmp_path):
    cell = catalog.layout(POINT)
    cut(cell, layer, right_side_slot(cell, 0.005))
    problems = rings.check(write(cell, tmp_path))
    assert problems
    assert all(f"closed {layer} ring" in problem for problem in problems), problems


@pytest.mark.parametrize("open_index", [0, 1])
def test_either_of_two_rings_open_fails(open_index, tmp_path):
    problems = rings.check(write(two_pairs(open_index), tmp_path))
    ring_problems = [problem for problem in problems if "ring" in problem]
    # only the gates of the broken pair are reported
    fingers = 2 * POINT.params.fingers + 4
    assert len(ring_problems) == 3 * fingers, problems
    assert not [problem for problem in problems if "dummy" in problem]


def test_two_closed_rings_pass(tmp_path):
    assert rings.check(write(two_pairs(None), tmp_path)) == []


# dummies

def test_row_without_its_last_dummy_fails(tmp_path):
    cell = catalog.layout(POINT)
    poly = draw.layer(cell.layout(), "poly")
    shapes = list(cell.shapes(poly).each())
    last = max(shapes, key=lambda shape: (shape.bbox().center().x, shape.bbox().center().y))
    cell.shapes(poly).erase(last)
    problems = rings.check(write(cell, tmp_path))
    assert problems == [problem for problem in problems if "no dummy at its right end" in problem]
    assert len(problems) == 1


def test_row_without_dummies_fails_at_both_ends(tmp_path):
    from lustrum.primitives import mos
    cell = draw.new_cell("bare")
    mos.draw_row(cell, "nfet", 0.42, 0.35, ["S", "D", "S"], ["G", "G"], 0, 0, dummies=False)
    x0, y0, x1, y1 = draw.bbox(cell)
    guardring.draw_ring(cell, "ptap", (x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4))
    problems = rings.check(write(cell, tmp_path))
    assert len(problems) == 2, problems
    assert any(problem.endswith("no dummy at its left end") for problem in problems)
    assert any(problem.endswith("no dummy at its right end") for problem in problems)


# inputs that cannot be judged

def test_missing_file_fails(tmp_path):
    with pytest.raises(rings.CheckError, match="no such file"):
        rings.check(tmp_path / "none.gds")


def test_file_that_is_not_gds_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(rings.CheckError, match="not a readable GDS file"):
        rings.check(path)


def test_gds_without_tap_fails(tmp_path):
    cell = draw.new_cell("bare")
    draw.box(cell, "poly", 0, 0, 1, 1)
    with pytest.raises(rings.CheckError, match="no tap layer 65/44"):
        rings.check(write(cell, tmp_path))


def test_command_exit_codes(tmp_path, capsys):
    good = write(catalog.layout(POINT), tmp_path, "good")
    broken_cell = catalog.layout(POINT)
    cut(broken_cell, "tap", right_side_slot(broken_cell, 0.005))
    broken = write(broken_cell, tmp_path, "broken")
    assert main(["check", str(good)]) == 0
    assert main(["check", str(good), str(broken)]) == 1
    assert main(["check", str(broken), str(good)]) == 1
    assert main(["check", str(tmp_path / "none.gds"), str(good)]) == 2
    assert main(["check"]) == 2
    output = capsys.readouterr().out
    assert "is not inside a closed tap ring" in output
