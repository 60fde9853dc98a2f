# ==============================================================================
# pelgrom.py    Threshold mismatch coefficients of the lvt devices
# ==============================================================================

import math
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lustrum.comparator import spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "pelgrom.sp"
FIT = ROOT / "benches" / "pelgrom_fit.toml"
RUNS = ROOT / "build" / "pelgrom"
COMMAND = ".venv/bin/python -m lustrum.comparator.pelgrom"

# bench conditions
CORNER = "tt"
TEMP = 27
VDD = 1.2
DEVICES = 200
AMPS_PER_SQUARE = 0.5e-6

# kinds, by the figure each prints
KINDS = {
    "sky130_fd_pr__nfet_01v8_lvt": "vgs_nfet",
    "sky130_fd_pr__pfet_01v8_lvt": "vgs_pfet",
}

# sizes in um, one run and seed each
# Every point must have its own seed. With one seed for all, every point would
# see the same normalized draws and the fit would hide the sampling error.
POINTS = (
    (0.42, 0.35, 1),
    (1.0,  0.35, 2),
    (1.0,  0.5,  3),
    (1.0,  1.0,  4),
    (2.0,  1.0,  5),
    (4.0,  1.0,  6),
)


class PelgromError(RuntimeError):
    pass


class Point(NamedTuple):
    w: float
    l: float
    sigma_single_mv: float
    samples: int
    seed: int = 0


class Fit(NamedTuple):
    a_vt_mv_um: float
    worst_residual: float
    points: tuple


# ==============================================================================
# Measurement
# ==============================================================================

def sigma_single_mv(figures, kind):
    """Sample standard deviation of the Vgs figures of one kind, in mV."""
    values = np.array([value for name, value in figures if name == KINDS[kind]])
    if len(values) != DEVICES:
        raise PelgromError(f"{kind}: {len(values)} figures for {DEVICES} devices")
    if not np.all(np.isfinite(values)) or not np.all((values > 0) & (values < VDD)):
        raise PelgromError(f"{kind}: Vgs outside 0 to {VDD} V or not finite")
    return float(np.std(values, ddof=1) * 1e3)


def measure(folder=RUNS):
    """Every point of POINTS through the deck, two runs at a time."""
    def run(point):
        w, l, seed = point
        params = {"width": w, "length": l, "current": AMPS_PER_SQUARE * w / l}
        figures = spice.run(DECK, Path(folder) / f"seed{seed}", corner=CORNER, temp=TEMP,
                            vdd=VDD, seed=seed, params=params)
        return {kind: Point(w, l, sigma_single_mv(figures, kind), DEVICES, seed)
                for kind in KINDS}

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(run, POINTS))
    return {kind: [found[kind] for found in runs] for kind in KINDS}


# ==============================================================================
# Fit
# ==============================================================================

def fit(points):
    """Pair A_VT in mV um through the origin, and the worst relative residual."""
    if not points:
        raise PelgromError("no points to fit")
    areas = np.array([point.w * point.l for point in points], dtype=float)
    sigmas = np.array([point.sigma_single_mv for point in points], dtype=float)
    for values in (areas, sigmas):
        if not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise PelgromError("sigma or size not a positive finite number")
    x = 1 / np.sqrt(areas)
    y = math.sqrt(2) * sigmas

    a_vt = float(np.sum(x * y) / np.sum(x * x))
    if not (math.isfinite(a_vt) and a_vt > 0):
        raise PelgromError(f"fit gave A_VT {a_vt}")
    worst = float(np.max(np.abs(y - a_vt * x) / (a_vt * x)))
    return a_vt, worst


def sigma_pair_mv(a_vt_mv_um, w, l):
    return a_vt_mv_um / math.sqrt(w * l)


# ==============================================================================
# Fit file
# ==============================================================================

def write(measured, path=FIT):
    seeds = ", ".join(str(seed) for _, _, seed in POINTS)
    lines = [
        f"# Generated file, do not edit. Regenerate with `{COMMAND}`.",
        f"# Deck {DECK.relative_to(ROOT)} at {CORNER}_mm, {TEMP} C, vdd {VDD} V.",
        f"# Drain current {AMPS_PER_SQUARE * 1e6:g} uA x W/L (1 uA per um of W at L 0.5 um).",
        f"# One run a point, seeds {seeds}, {DEVICES} devices of each kind a run.",
        "# a_vt_mv_um is the pair coefficient, sigma(dVT) = a_vt_mv_um / sqrt(W L).",
    ]
    for kind, points in measured.items():
        a_vt, worst = fit(points)
        lines += ["", f"[{kind}]", f"a_vt_mv_um     = {a_vt:.3f}",
                  f"worst_residual = {worst:.3f}", "points = ["]
        lines += [f"  {{ w = {point.w:<4}, l = {point.l:<4}, sigma_single_mv = "
                  f"{point.sigma_single_mv:7.3f}, samples = {point.samples}, seed = {point.seed} }},"
                  for point in points]
        lines.append("]")
    Path(path).write_text("\n".join(lines) + "\n")


def positive(value, where, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PelgromError(f"{where} is {value!r}, not a number")
    if not (math.isfinite(value) and (value > 0 or zero and value == 0)):
        raise PelgromError(f"{where} is {value!r}, not a positive number")
    return value


def read(path=FIT):
    """Fit of every kind from the fit file; anything missing or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"{path} is missing, regenerate it with `{COMMAND}`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{path}: {error}") from None

    fits = {}
    for kind in KINDS:
        table = data.get(kind)
        if not isinstance(table, dict):
            raise PelgromError(f"{path}: no table for {kind}")
        a_vt = positive(table.get("a_vt_mv_um"), f"{path}: {kind} a_vt_mv_um")
        worst = positive(table.get("worst_residual"), f"{path}: {kind} worst_residual", zero=True)

        rows = table.get("points")
        if not isinstance(rows, list) or not rows:
            raise PelgromError(f"{path}: {kind} has no points")
        points = []
        for index, row in enumerate(rows):
            if not isinstance(row, dict):
                raise PelgromError(f"{path}: {kind} point {index} is not a table")
            values = [positive(row.get(name), f"{path}: {kind} point {index} {name}")
                      for name in ("w", "l", "sigma_single_mv", "samples")]
            points.append(Point(*values, row.get("seed", 0)))
        fits[kind] = Fit(a_vt, worst, tuple(points))
    return fits


# ==============================================================================
# Regeneration
# ==============================================================================

def main():
    start = time.monotonic()
    measured = measure()
    write(measured)
    for kind, points in measured.items():
        a_vt, worst = fit(points)
        print(f"{kind}  a_vt_mv_um {a_vt:.3f}  worst_residual {worst:.3f}")
        for point in points:
            print(f"  w {point.w:<4} l {point.l:<4} sigma_single_mv {point.sigma_single_mv:7.3f}"
                  f"  seed {point.seed}")
    print(f"wrote {FIT.relative_to(ROOT)} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
