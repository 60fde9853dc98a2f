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


# narrow diffusion beside an end gate

def tie(cell, gate_x, cuts_x):
    """Gate centred on `gate_x` tied through li to the diffusion under each cut."""
    half = 0.085
    draw.box(cell, "licon", gate_x - half, 0.95, gate_x + half, 1.12)
    for x in cuts_x:
        draw.box(cell, "licon", x - half, 0.6, x + half, 0.77)
    draw.box(cell, "li", min(cuts_x + [gate_x]) - 0.1, 0.58, max(cuts_x + [gate_x]) + 0.1, 1.14)


def strip_row(right_tied):
    """Three gates on one diffusion, with a 40 nm strip of it beyond each end gate.

    The left end gate is a dummy tied to the diffusion on both sides. The
    right end gate is tied the same way when `right_tied`, and otherwise to
    its inner side and to an island of diffusion from 100 nm past the gate,
    where a probe too far out would land.
    """
    cell = draw.new_cell("strip")
    draw.box(cell, "diff", 0, 0, 1.53, 0.84)
    for left in (0.04, 0.69, 1.34):
        draw.box(cell, "poly", left, -0.15, left + 0.15, 1.2)

    # The cuts on the strips overhang the diffusion, as no rule is checked
    # here. They stay above the probes' height, because a probe of the sd
    # layer also finds a licon that touches it.
    tie(cell, 0.115, [-0.055, 0.4])
    if right_tied:
        tie(cell, 1.415, [1.1, 1.585])
    else:
        draw.box(cell, "diff", 1.59, 0, 2.0, 0.84)
        tie(cell, 1.415, [1.1, 1.8])

    x0, y0, x1, y1 = draw.bbox(cell)
    guardring.draw_ring(cell, "ptap", (x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4))
    return cell


def test_dummy_beside_a_narrow_strip_passes(tmp_path):
    assert rings.check(write(strip_row(right_tied=True), tmp_path)) == []


def test_untied_gate_beside_a_narrow_strip_fails(tmp_path):
    problems = rings.check(write(strip_row(right_tied=False), tmp_path))
    assert len(problems) == 1 and problems[0].endswith("no dummy at its right end"), problems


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
