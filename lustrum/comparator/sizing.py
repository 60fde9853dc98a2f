# ==============================================================================
# sizing.py    Comparator sizing from the paper's equations
# ==============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

from lustrum.comparator import pelgrom

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "sizing.json"


def number(value, where, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} is {value!r}, not a number")
    if not (math.isfinite(value) and (value > 0 or zero and value == 0)):
        raise ValueError(f"{where} is {value!r}, must be {'at least' if zero else 'above'} zero")
    return value


# ==============================================================================
# Paper equations
# ==============================================================================

def lsb_mv(bits=5, full_scale_v=1.2):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits is {bits!r}, not a positive integer")
    number(full_scale_v, "full_scale_v")
    return full_scale_v * 1e3 / 2**bits


def denob(sigma_mv, lsb_mv):
    """Loss of ENOB from input offset alone, equation (4)."""
    number(sigma_mv, "sigma_mv", zero=True)
    number(lsb_mv, "lsb_mv")
    return 0.5 * math.log2(1 + 12 * (sigma_mv / lsb_mv) ** 2)


def energy_fj(cap_ff, vdd, leak_ua=0.0, vt=0.0, swing_mv=1.0, fclk_hz=1.0):
    """Energy per decision in fJ, equation (3), with vt in V."""
    number(cap_ff, "cap_ff", zero=True)
    number(vdd, "vdd")
    number(leak_ua, "leak_ua", zero=True)
    if isinstance(vt, bool) or not isinstance(vt, (int, float)) or not math.isfinite(vt):
        raise ValueError(f"vt is {vt!r}, not a finite number")
    number(swing_mv, "swing_mv")
    number(fclk_hz, "fclk_hz")

    # The paper writes exp(-VT/S), so swing_mv is the e-fold slope of the
    # leakage (n kT/q), not the usual mV per decade.
    switched = cap_ff * vdd**2
    leakage = vdd * leak_ua * 1e-6 * math.exp(-vt / (swing_mv * 1e-3)) / fclk_hz * 1e15
    return switched + leakage


def fom_fj(ec_fj, denob_bits):
    """Figure of merit in fJ per conversion step, equation (2)."""
    number(ec_fj, "ec_fj", zero=True)
    number(denob_bits, "denob_bits", zero=True)
    return ec_fj * 2**denob_bits


# ==============================================================================
# Mismatch
# ==============================================================================

def offset_sigma_mv(a_vt_mv_um, w, l):
    """Offset sigma of a pair of W by L um, from the pair coefficient."""
    number(a_vt_mv_um, "a_vt_mv_um")
    number(w, "w")
    number(l, "l")
    return pelgrom.sigma_pair_mv(a_vt_mv_um, w, l)


# ==============================================================================
# Checks
# ==============================================================================

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


@dataclass(frozen=True)
class Check:
    name: str
    value: float
    bound: float
    kind: str
    unit: str
    note: str = ""

    def __post_init__(self):
        if self.kind not in ("max", "min"):
            raise ValueError(f"check {self.name}: kind is {self.kind!r}, not 'max' or 'min'")

    @property
    def met(self):
        if not (finite(self.value) and finite(self.bound)):
            return False
        if self.kind == "max":
            return self.value <= self.bound
        return self.value >= self.bound

    def as_dict(self):
        # A NaN or infinite value is written as null to keep the file plain JSON.
        return {
            "name":  self.name,
            "value": self.value if finite(self.value) else None,
            "bound": self.bound if finite(self.bound) else None,
            "kind":  self.kind,
            "unit":  self.unit,
            "met":   self.met,
            "note":  self.note,
        }


# ==============================================================================
# Report
# ==============================================================================

def plain(data):
    if isinstance(data, dict):
        return {str(key): plain(value) for key, value in data.items()}
    if isinstance(data, (list, tuple)):
        return [plain(value) for value in data]
    if isinstance(data, float) and not math.isfinite(data):
        return None
    return data


def write_report(path, sizes, checks, figures):
    """Sizes, checks and figures as JSON; returns the count of unmet checks."""
    report = {
        "sizes":   plain(sizes),
        "checks":  [check.as_dict() for check in checks],
        "figures": plain(figures),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, allow_nan=False) + "\n")
    return sum(not check.met for check in checks)


# ==============================================================================
# Chosen sizes
# ==============================================================================
# Widths and lengths in um, one finger each unless a count is given. The
# precharge switch and the long, weak trim units are set by the trim's reach,
# which the energy row then limits (see doc/sizing.md).

SIZES = {
    "l":                  0.35,
    "pair_w":             1.0,
    "pair_l":             0.5,
    "pair_units":         2,
    "tail_w":             1.0,
    "tail_fingers":       2,
    "precharge_w":        2.0,
    "precharge_fingers":  5,
    "clock_n_w":          1.0,
    "clock_p_w":          2.0,
    "clock_fingers":      1,
    "side_n_w":           0.42,
    "side_p_w":           1.0,
    "array_w":            0.42,
    "array_l":            2.0,
    "array_base":         4,
    "low_w":              0.42,
    "latch_n_w":          1.0,
    "latch_p_w":          1.0,
    "latch_units":        1,
    "latch_tail_w":       1.0,
    "latch_tail_fingers": 2,
    "reset_w":            0.42,
    "reset_fingers":      1,
    "buffer_n_w":         0.42,
    "buffer_p_w":         0.84,
    "buffer_fingers":     2,
}

# input common mode, the same rule in every bench
COMMON_MODE_V = 0.8
COMMON_MODE_HEADROOM_V = 0.1

LOW_SUPPLY_V = 0.9
STEP_BOUND_MV = 1.33
REACH_RATIO_BOUND = 2.8
REACH_BOUND_MV = 15.0
DISCHARGE_BOUND_NS = 10.0
ENERGY_BOUND_FJ = 200.0
DELAY_BUDGET_NS = 1.6


def common_mode(vdd):
    return min(COMMON_MODE_V, vdd - COMMON_MODE_HEADROOM_V)


def predictions(sizes=SIZES):
    """Offset and ENOB figures from the Pelgrom fit alone."""
    fit = pelgrom.read()
    sigma = offset_sigma_mv(fit["sky130_fd_pr__nfet_01v8_lvt"].a_vt_mv_um,
                            2 * sizes["pair_units"] * sizes["pair_w"], sizes["pair_l"])
    lsb = lsb_mv()
    return {"offset_sigma_mv": sigma, "lsb_mv": lsb, "denob_untrimmed_bits": denob(sigma, lsb)}


# ==============================================================================
# Quick schematic runs
# ==============================================================================

DECKS = ROOT / "lustrum" / "comparator" / "decks"
TRIM_DECK = ROOT / "benches" / "trim.sp"
REACH_POINTS = [("tt", 27), ("ss", -40), ("fs", -40), ("ff", 125), ("sf", -40)]


def netlist(sizes=SIZES):
    import io

    import hdl21 as h

    from lustrum.comparator import schematic
    buffer = io.StringIO()
    h.netlist(schematic.module(sizes), buffer, fmt="spice")
    return buffer.getvalue()


def simulate(job):
    from lustrum.comparator import spice
    deck, folder, cells, corner, temp, vdd = job
    try:
        return spice.run(deck, folder, cells=cells, corner=corner, temp=temp, vdd=vdd)
    except spice.SimulationError as error:
        return str(error)


def value(found, name):
    """A figure of a run, or NaN when the run failed or did not print it."""
    if isinstance(found, str):
        return math.nan
    values = [number for key, number in found if key == name]
    return values[0] if len(values) == 1 else math.nan


def run_checks(sizes=SIZES, folder=ROOT / "build" / "sizing", workers=None):
    import concurrent.futures
    import os

    cells = [netlist(sizes)]
    jobs = {}
    for corner, temp in REACH_POINTS:
        jobs[("trim", corner, temp)] = (TRIM_DECK, folder / f"trim_{corner}_{temp}", cells, corner, temp, 1.2)
    for corner in ("ss", "fs"):
        jobs[("discharge", corner, -40)] = (DECKS / "discharge.sp", folder / f"discharge_{corner}",
                                            cells, corner, -40, LOW_SUPPLY_V)
    for corner, temp in (("ss", -40), ("ff", 125), ("tt", 27)):
        jobs[("release", corner, temp)] = (DECKS / "release.sp", folder / f"release_{corner}_{temp}",
                                           cells, corner, temp, 1.2)
    jobs[("energy", "tt", 27)] = (DECKS / "energy.sp", folder / "energy_tt_27", cells, "tt", 27, 1.2)
    workers = workers or len(os.sched_getaffinity(0))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs.values())))
    return results


def checks_from(results, folder):
    """Check records and figures from the quick runs; a failed run is unmet."""
    figures = {}
    reach = {}
    for corner, temp in REACH_POINTS:
        found = results[("trim", corner, temp)]
        reach[f"{corner} {temp}"] = value(found, "reach_mv")
        figures[f"trim {corner} {temp} reach_mv"] = reach[f"{corner} {temp}"]
        figures[f"trim {corner} {temp} msb_step_mv"] = value(found, "msb_step_mv")
    typical = reach["tt 27"]
    least = min(reach.values()) if all(finite(item) for item in reach.values()) else math.nan
    checks = [
        Check("trim step at tt, 27 C", figures["trim tt 27 msb_step_mv"], STEP_BOUND_MV, "max", "mV",
              "step from code 31 to 32 only"),
        Check("reach at tt over least reach", typical / least if finite(least) and least > 0 else math.nan,
              REACH_RATIO_BOUND, "max", "",
              "least over " + ", ".join(f"{c} {t} C" for c, t in REACH_POINTS)),
        Check("least reach", least, REACH_BOUND_MV, "min", "mV", "the trim range row's own limit"),
    ]
    for corner in ("ss", "fs"):
        time = value(results[("discharge", corner, -40)], "discharge_ns")
        figures[f"discharge {corner} -40 ns"] = time
        checks.append(Check(f"preamplifier discharge at 0.9 V, {corner}, -40 C", time,
                            DISCHARGE_BOUND_NS, "max", "ns",
                            f"common mode {common_mode(LOW_SUPPLY_V):.2f} V only; the window ends are not run"))
    for corner, temp in (("ss", -40), ("ff", 125), ("tt", 27)):
        found = results[("release", corner, temp)]
        for code in ("0", "32", "63", "b"):
            figures[f"release {corner} {temp} code {code} ps"] = value(found, f"release_{code}_ps")
        skew = figures[f"release {corner} {temp} code 0 ps"] - figures[f"release {corner} {temp} code 32 ps"]
        log = Path(folder) / f"trim_{corner}_{temp}" / "run.out"
        trips = trip_points(log) if ("trim", corner, temp) in results and log.is_file() else {}
        if 0 in trips and 32 in trips and finite(skew) and skew > 0:
            figures[f"trim sensitivity {corner} {temp} mV/ps"] = (trips[0] - trips[32]) / skew
    slowest = figures["release ss -40 code 0 ps"] * 1e-3
    checks.append(Check("clock edge to release at code 0, ss, -40 C", slowest, DELAY_BUDGET_NS, "max",
                        "ns", "the release alone, against the whole delay row"))
    energy = value(results[("energy", "tt", 27)], "energy_fj")
    figures["energy tt 27 fJ"] = energy
    checks.append(Check("energy per decision at tt, 27 C", energy, ENERGY_BOUND_FJ, "max", "fJ",
                        "quick run at the mid code, not the energy bench"))
    return checks, figures


def trip_points(log):
    """Trip point of each code from a trim run's log."""
    import re
    trips = {}
    for match in re.finditer(r"^trim: code (\d+) trip ([-+0-9.eE]+) mV$", log.read_text(), re.M):
        trips[int(match.group(1))] = float(match.group(2))
    return trips


def write_sizes(path=REPORT, sizes=SIZES):
    """Sizes and the equation figures, with no simulation.

    A report of the same sizes is left as it is, so that the checks of an
    earlier run with --checks survive the next build.
    """
    sizes = dict(sizes, common_mode_v=COMMON_MODE_V)
    path = Path(path)
    if path.is_file():
        try:
            if json.loads(path.read_text()).get("sizes") == plain(sizes):
                return 0
        except ValueError:
            pass
    return write_report(path, sizes, [], predictions(sizes))


def failed_runs(results):
    """Quick runs that raised, by key, with their messages."""
    return {key: found for key, found in results.items() if isinstance(found, str)}


def size_and_check(path=REPORT, sizes=SIZES, folder=ROOT / "build" / "sizing"):
    results = run_checks(sizes, folder)
    failed = failed_runs(results)
    checks, figures = checks_from(results, folder)
    figures.update(predictions(sizes))
    energy = figures["energy tt 27 fJ"]
    if finite(energy):
        figures["fom_untrimmed_fj"] = fom_fj(energy, figures["denob_untrimmed_bits"])
    unmet = write_report(path, dict(sizes, common_mode_v=COMMON_MODE_V), checks, figures)
    return unmet, checks, figures, failed
