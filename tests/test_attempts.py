# ==============================================================================
# test_attempts.py    Recorded size sets against the chosen sizes
# ==============================================================================

import pytest

from lustrum import cli
from lustrum.comparator import attempts, runs, sizing


def test_every_attempt_builds_and_the_chosen_sizes_are_an_attempt():
    assert attempts.ATTEMPTS
    for name, sizes in attempts.ATTEMPTS.items():
        for split in (False, True):
            try:
                text = runs.netlist(sizes, split=split)
            except Exception as error:
                pytest.fail(f"attempt {name} builds no netlist: {error!r}")
            assert ".SUBCKT comparator" in text.splitlines(), name

    # a set that lost a size must not build
    with pytest.raises(KeyError, match="pair_w"):
        runs.netlist({key: value for key, value in sizing.SIZES.items() if key != "pair_w"})

    assert attempts.ATTEMPTS[attempts.CHOSEN] == sizing.SIZES


def test_the_build_writes_the_chosen_common_mode_beside_the_netlist(tmp_path, monkeypatch):
    report = tmp_path / "sizing.json"
    sizes = dict(sizing.SIZES, common_mode_v=0.66)
    sizing.write_sizes(report, sizes)
    monkeypatch.setattr(sizing, "REPORT", report)
    cli.write_comparator(tmp_path)
    written = (tmp_path / cli.DESIGN_PARAMETERS).read_text()
    assert written == runs.design_parameters(sizes)
    assert ".param vcm = {min(0.66, vdd - 0.1)}" in written.splitlines()
    assert (tmp_path / "comparator.spice").read_text() == runs.netlist(sizes)


def test_a_misspelled_size_does_not_build():
    sizes = dict(sizing.SIZES, static_len=1.0)
    with pytest.raises(KeyError, match="static_len"):
        runs.netlist(sizes)
