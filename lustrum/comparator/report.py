# ==============================================================================
# report.py    Check records and the sizing report file
# ==============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# ==============================================================================
# Checks
# ==============================================================================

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


def write_report(path, sizes, checks, figures, problems=None, skipped=None):
    """Sizes, checks and figures as JSON; returns the count of unmet checks.

    Problems, when given, map a run's name to why it gave no figures, and
    skipped maps a check that was not made to the reason.
    """
    report = {
        "sizes":   plain(sizes),
        "checks":  [check.as_dict() for check in checks],
        "figures": plain(figures),
    }
    if problems is not None:
        report["problems"] = {str(name): str(text) for name, text in problems.items()}
    if skipped:
        report["skipped"] = {str(name): str(text) for name, text in skipped.items()}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, allow_nan=False) + "\n")
    return sum(not check.met for check in checks)
