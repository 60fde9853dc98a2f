# ==============================================================================
# diffpair.py    Common-centroid differential pair with end dummies
# ==============================================================================

from dataclasses import dataclass

from lustrum.primitives import mos, rows
from lustrum.primitives.mos import ParameterError

PORTS = ("DA", "DB", "GA", "GB", "S", "B")

# matched nets, each mapped to the other side's
PARTNER = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


@dataclass(frozen=True)
class Params:
    kind: str = "nfet"
    w: float = 1.0
    l: float = 0.35
    units: int = 2

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, 2 * self.units)
        if self.units < 2 or self.units % 2:
            raise ParameterError(
                f"units = {self.units} must be even and at least 2, so that the "
                "ABBA and BAAB rows hold the same count of each side")

    @property
    def fingers(self):
        """Fingers of each side."""
        return 2 * self.units


def patterns(units):
    """Unit order of the two rows, the second the complement of the first."""
    first = ["A" if index % 4 in (0, 3) else "B" for index in range(units)]
    second = ["B" if side == "A" else "A" for side in first]
    return first, second


def row_nets(pattern):
    """Strip and gate nets of a row of two-finger units sharing their drain."""
    strips, gates = ["S"], []
    for side in pattern:
        strips += [f"D{side}", "S"]
        gates += [f"G{side}", f"G{side}"]
    return strips, gates


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def module(params, name="diffpair", body="B"):
    pair = mos.new_module(name, PORTS, body)
    for side in "AB":
        for finger in range(params.fingers):
            instance = mos.unit(params.kind, params.w, params.l)(
                d=getattr(pair, f"D{side}"), g=getattr(pair, f"G{side}"),
                s=pair.S, b=getattr(pair, body))
            setattr(pair, f"m{side.lower()}{finger}", instance)
    return pair


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout(params, layout_db=None, name="diffpair"):
    first, second = patterns(params.units)
    return rows.row_cell(name, layout_db, params, [row_nets(first), row_nets(second)], PORTS,
                         PARTNER)
