# ==============================================================================
# test_mirror_bench.py    Mirror deck against known ratio errors
# ==============================================================================

import re

import pytest

from lustrum import catalog
from spice import ROOT, STAND_IN, run_deck, schematic

DECK = ROOT / "benches" / "mirror.sp"
CELLS = ["mirror_nmos_1to1", "mirror_nmos_1to4", "mirror_pmos_1to1"]
WIDE = (ROOT / "tests" / "cases" / "mirror_nmos_1to1_wide_output.spice").read_text()


def errors(figures):
    return [value for name, value in figures if name == "ratio_error_pct"]


def test_deck_currents_and_ratios_follow_the_catalog():
    text = DECK.read_text()
    for name in CELLS:
        params = catalog.CATALOG[name].params
        instance = re.search(rf"^X(\d+) .* {name}$", text, re.M)
        assert instance, name
        index = instance.group(1)
        source = re.search(rf"^IREF{index} \S+ \S+ ([0-9.]+)u$", text, re.M)
        assert float(source.group(1)) == params.current_ua, name
        measure = re.search(rf"i\(VOUT{index}\) / \((\d+) \* ([0-9.e-]+)\)", text)
        assert int(measure.group(1)) == params.ratio, name
        assert float(measure.group(2)) == pytest.approx(params.current_ua * 1e-6), name


def test_drawn_schematics_have_no_ratio_error(tmp_path):
    code, figures, log = run_deck(DECK, [schematic(name) for name in CELLS], tmp_path)
    assert code == 0, log
    values = errors(figures)
    assert len(values) == 3, log
    assert all(value < 0.1 for value in values), values


WIDTHS = """fingers of two widths on one gate sweep
VG g 0 0.6
VN g narrow 0
VW g wide 0
XN narrow narrow 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XW wide wide 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.1 l=1
.control
set num_threads=1
dc VG 0.2 1.0 0.0005
meas dc bias when i(VN)=5e-6
meas dc current find i(VW) at=bias
let width_error_pct = 100 * (current / 5e-6 - 1)
print width_error_pct
.endc
.end
"""


def test_output_ten_percent_wide_reads_the_width_ratio(tmp_path):
    # Both runs take the level-1 stand-in, whose current is proportional to W
    # at equal gate and drain voltages, so by hand the error is exactly 10 %.
    # On the kit's models both read 12.0 %.
    cells = [WIDE] + [schematic(name) for name in CELLS[1:]]
    code, figures, log = run_deck(DECK, cells, tmp_path, library=STAND_IN)
    assert code == 0, log
    values = errors(figures)
    assert len(values) == 3, log
    assert all(value < 0.1 for value in values[1:]), values

    # second estimate: one finger of each width swept at the same gate, read
    # at the 5 uA that each finger of the 20 uA reference carries
    second = tmp_path / "second"
    second.mkdir()
    deck = second / "widths.sp"
    deck.write_text(WIDTHS)
    code, figures, log = run_deck(deck, [], second, library=STAND_IN)
    assert code == 0, log
    expected = dict(figures)["width_error_pct"]
    assert expected == pytest.approx(10.0, abs=0.05)
    assert values[0] == pytest.approx(expected, abs=0.3)


def test_missing_cell_prints_no_figure(tmp_path):
    code, figures, log = run_deck(DECK, [schematic(name) for name in CELLS[1:]], tmp_path,
                                  library=STAND_IN)
    assert errors(figures) == [] or code != 0, log
    assert errors(figures) == [], log
