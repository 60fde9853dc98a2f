# ==============================================================================
# spice.py    Deck runs and schematic netlists for tests
# ==============================================================================

import io
import re
from pathlib import Path

import hdl21 as h

from lustrum import catalog
from lustrum.comparator import runs, spice

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_comparator.spice"
STAND_IN = ROOT / "tests" / "cases" / "kit_stand_in.spice"

# the built design's parameters that every deck takes with the comparator
COMMON_MODE_V = 0.75
DESIGN = runs.design_parameters({"common_mode_v": COMMON_MODE_V})


def schematic(name):
    buffer = io.StringIO()
    h.netlist(catalog.module(catalog.CATALOG[name]), buffer, fmt="spice")
    return buffer.getvalue()


def run_deck(deck, cells, folder, **options):
    """(0, figures, log) for a clean run, (1, [], log) for a failed one."""
    folder = Path(folder)
    try:
        figures = spice.run(Path(deck), folder, cells=cells, **options)
    except spice.SimulationError as error:
        log = (folder / "run.out").read_text() if (folder / "run.out").is_file() else ""
        return 1, [], f"{error}\n{log}"
    return 0, figures, (folder / "run.out").read_text()


def fake(path=FAKE, **values):
    """A behavioural comparator (by default FAKE) with some of its parameters set.

    The design's parameters come after it, as they do in a built design.
    """
    text = Path(path).read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text,
                              flags=re.M)
        assert count == 1, f"the fake comparator has no parameter {name}"
    return text + DESIGN
