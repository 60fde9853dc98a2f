# ==============================================================================
# test_centroid.py    Gate-area centroid check on good and shifted layouts
# ==============================================================================

import random

import klayout.db as db
import pytest

from lustrum import catalog, draw
from lustrum.checks import centroid
from lustrum.checks.rings import CheckError
from lustrum.cli import main
from lustrum.primitives import diffpair, guardring, rows

MATCHED = [name for name, point in catalog.CATALOG.items() if point.generator in centroid.GROUPS]

# both cells hold 4 fingers a side (diffpair 2 units of 2 a side, mirror
# 2 reference units of 2 and as many output units)
FINGERS = 4


def write(cell, folder, name="cell"):
    path = folder / f"{name}.gds"
    draw.write(cell, path)
    return path


def shifted(name, step, folder, file_name="cell"):
    """A catalog cell with one finger of its top row moved `step` nm to the right."""
    cell = catalog.layout(catalog.CATALOG[name])
    shapes = cell.shapes(draw.layer(cell.layout(), "poly"))
    top_row = max(shape.bbox().bottom for shape in shapes.each())
    fingers = sorted((shape for shape in shapes.each() if shape.bbox().bottom == top_row),
                     key=lambda shape: shape.bbox().left)
    # the first finger is the end dummy, the second a matched device
    fingers[1].transform(db.Trans(step, 0))
    return write(cell, folder, file_name)


def strip_labels(cell):
    for name in centroid.LABEL_LAYERS:
        shapes = cell.shapes(draw.layer(cell.layout(), name))
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)


# good layouts

@pytest.mark.parametrize("name", MATCHED)
def test_every_matched_point_passes(name, tmp_path):
    result = centroid.check(write(catalog.layout(catalog.CATALOG[name]), tmp_path))
    assert result.checked
    assert result.distance <= centroid.TOLERANCE_NM


def test_generators_that_claim_matching():
    assert {point.generator.__name__.rsplit(".", 1)[-1] for name, point in catalog.CATALOG.items()
            if name in MATCHED} == {"diffpair", "latchpair", "mirror"}


# tolerance

@pytest.mark.parametrize("name", ["diffpair_nmos_small", "mirror_nmos_1to1"])
@pytest.mark.parametrize("step, status", [(16, 0), (20, 0), (24, 1)])
def test_moved_finger_against_tolerance(name, step, status, tmp_path, capsys):
    path = shifted(name, step, tmp_path)
    expected = step / FINGERS
    assert centroid.check(path).distance == pytest.approx(expected, abs=1e-6)
    assert main(["check", str(path)]) == status
    output = capsys.readouterr().out
    assert f"{expected:.1f} nm apart" in output
    assert ("over 5 nm" in output) == bool(status)


@pytest.mark.parametrize("step, status, line", [
    (0,  0, "PASS  {}: centroids of DA and DB 0.0 nm apart"),
    (24, 1, "FAIL  {}: centroids of DA and DB 6.0 nm apart, over 5 nm"),
], ids=["pass", "fail"])
def test_one_file_prints_its_line_and_no_worst(step, status, line, tmp_path, capsys):
    path = shifted("diffpair_nmos_small", step, tmp_path)
    assert centroid.main([str(path)]) == status
    assert capsys.readouterr().out.splitlines() == [line.format(path)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_files_is_reported(order, tmp_path, capsys):
    paths = [shifted("diffpair_nmos_small", 8, tmp_path, "near"),
             shifted("mirror_nmos_1to1", 16, tmp_path, "far")]
    assert main(["check"] + [str(paths[index]) for index in order]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"worst centroid distance 4.0 nm, cell mirror_nmos_1to1 in {paths[1]}"

    # one line a file and one worst line
    assert centroid.main([str(paths[index]) for index in order]) == 0
    lines = {0: f"PASS  {paths[0]}: centroids of DA and DB 2.0 nm apart",
             1: f"PASS  {paths[1]}: centroids of DIN and DOUT 4.0 nm apart"}
    assert capsys.readouterr().out.splitlines() == [lines[index] for index in order] + [last]


# cells that claim no matching

def test_switch_array_is_not_checked(tmp_path, capsys):
    path = write(catalog.layout(catalog.CATALOG["switcharray_nmos_3bit"]), tmp_path)
    assert not centroid.check(path).checked
    assert centroid.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "claims no matching, centroids not checked" in output
    assert "PASS" not in output


def test_cell_outside_the_catalog_is_not_checked(tmp_path, capsys):
    cell = catalog.layout(catalog.CATALOG["diffpair_nmos_small"])
    cell.name = "pair_copy"
    path = write(cell, tmp_path)
    assert not centroid.check(path).checked
    assert centroid.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "cell pair_copy is not in the catalog, centroids not checked" in output
    assert "PASS" not in output


# inputs that cannot be judged

def test_cell_without_labels_fails(tmp_path):
    cell = catalog.layout(catalog.CATALOG["diffpair_nmos_small"])
    strip_labels(cell)
    path = write(cell, tmp_path)
    with pytest.raises(CheckError, match="no port label"):
        centroid.check(path)
    assert main(["check", str(path)]) == 2


def test_group_without_device_fails(tmp_path):
    params = catalog.CATALOG["diffpair_nmos_small"].params
    one_sided = [diffpair.row_nets(["A", "A"])]
    cell = rows.row_cell("diffpair_nmos_small", None, params, one_sided, diffpair.PORTS)
    draw.box(cell, "met2", 0, -5, 1, -4.5)
    draw.label(cell, "met2", "DB", 0.5, -4.75)
    with pytest.raises(CheckError, match="no device in group DB"):
        centroid.check(write(cell, tmp_path))


# Each top row holds one gate between two drain strips, the bottom row a
# device of each group, so a checker that put the stray gate in a group would
# print a distance.
NO_SOURCE_BESIDE = {
    "da_and_db": [(["S", "DA", "DB"], ["GA", "GB"]), (["DB", "S", "DA"], ["GB", "GA"])],
    "da_and_da": [(["S", "DA", "DA"], ["GA", "GA"]), (["DB", "S", "DB"], ["GB", "GB"])],
}


@pytest.mark.parametrize("row_list", list(NO_SOURCE_BESIDE.values()), ids=list(NO_SOURCE_BESIDE))
def test_gate_without_a_source_strip_cannot_be_judged(row_list, tmp_path, capsys):
    params = catalog.CATALOG["diffpair_nmos_small"].params
    cell = rows.row_cell("diffpair_nmos_small", None, params, row_list, diffpair.PORTS)
    x0, y0, x1, y1 = draw.bbox(cell)
    guardring.draw_ring(cell, "ptap", (x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4))
    path = write(cell, tmp_path)
    with pytest.raises(CheckError, match="is not between a strip on S and one on DA or DB"):
        centroid.check(path)

    # the ring and dummy check passes it, the centroid check gives no figure
    assert main(["check", str(path)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[0] == f"PASS  {path}"
    assert lines[1].startswith(f"ERROR {path}: gate at ")
    assert lines[1].endswith("so it is in no group")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(CheckError, match="not a readable GDS file"):
        centroid.check(path)
    assert main(["check", str(path)]) == 2


def test_missing_file_fails(tmp_path):
    path = tmp_path / "none.gds"
    with pytest.raises(CheckError, match="no such file"):
        centroid.check(path)
    assert centroid.main([str(path)]) == 2
    assert main(["check", str(path)]) == 2
