# ==============================================================================
# spice.py    Running a bench deck outside signoff in tests
# ==============================================================================

import io
import os
import re
import subprocess
from pathlib import Path

import hdl21 as h

from lustrum import catalog

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def schematic(name):
    buffer = io.StringIO()
    h.netlist(catalog.module(catalog.CATALOG[name]), buffer, fmt="spice")
    return buffer.getvalue()


def run_deck(deck, cells, folder, corner="tt", temp=27, vdd=1.2, timeout=120):
    """Deck with models, supply and the given cell netlists; returns (code, figures, log)."""
    folder = Path(folder)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    text = Path(deck).read_text().splitlines()
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = [f".param vdd={vdd}", f".temp {temp}", f".lib {models} {corner}", ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(text[:1] + header + text[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    figures = [(match.group(1), float(match.group(2)))
               for match in map(FIGURE.match, log.splitlines()) if match]
    return result.returncode, figures, log
