# ==============================================================================
# spice.py    Quick ngspice runs for sizing and tests
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
ROOT = Path(__file__).resolve().parents[2]


class SimulationError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech"


def models():
    path = kit() / "combined/sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


def init():
    """The kit's ngspice settings, which every run of the kit's models takes.

    They select the compatibility mode (ngbehavior=hsa) in which the kit's
    models read nf and W. With them a seed gave the same mismatch sample as
    signoff's run of that seed, and without them another sample (seed 1 of
    the offset bench: +4.324 mV with, -1.977 mV without).
    """
    path = kit() / "ngspice/spinit"
    if not path.is_file():
        raise SimulationError(f"no ngspice settings at {path}")
    return path


def figures(log):
    """Every 'name = number' line, in order."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def header_models(corner, seed, library):
    """The model line of a run: the kit's corner, or an included library."""
    if library is None:
        section = f"{corner}_mm" if seed is not None else corner
        return f".lib {models()} {section}"
    path = Path(library).resolve()
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    # a stand-in has neither mismatch nor corners, so neither can be asked of it
    if seed is not None:
        raise SimulationError(f"{path.name} has no mismatch, so seed {seed} cannot be drawn")
    if corner != "tt":
        raise SimulationError(f"{path.name} has no corners, so {corner} cannot be run")
    return f".include {path}"


def run(deck, folder, cells=(), corner="tt", temp=27, vdd=1.2, seed=None, params=None,
        timeout=600, library=None):
    """Run a deck with the kit's models in `folder`; returns the figures.

    The deck's first line is its title. Models, temperature, supply, cells and
    other parameters go in after it, as signoff would put them, $ROOT becomes
    the project's root, and the kit's ngspice settings go in the folder's
    .spiceinit. With a seed the mismatch section of the corner is loaded. A
    library file given in place of the kit's models is included instead, at
    tt and without a seed. Any error line, a non-zero exit or a time-out
    raises SimulationError.
    """
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    model_line = header_models(corner, seed, library)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    # $ROOT names the project's root, as in signoff's runs
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    header = [model_line, f".temp {temp}", f".param vdd={vdd}"]
    # ngspice reads .spiceinit from the folder that it runs in
    (folder / ".spiceinit").write_text(init().read_text())
    # given parameters go after the deck's own, which they override
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    body = lines[1:]
    control = next((index for index, line in enumerate(body)
                    if line.strip().lower().startswith((".control", ".end"))), len(body))
    body = body[:control] + overrides + body[control:]
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    if cells:
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")
        header.append(".include cells.spice")
    (folder / "run.sp").write_text("\n".join(lines[:1] + header + body) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    # ngspice reports a missing vector only as a warning and goes on
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "is not available or has zero length" in line]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{folder}: {detail}")
    return figures(log)


def figure(found, name):
    """The one value printed under `name`; missing or repeated raises."""
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise SimulationError(f"expected one figure {name}, found {len(values)}")
    return values[0]
