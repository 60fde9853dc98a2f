# ==============================================================================
# latchpair.py    Cross-coupled pair, two rows in common centroid
# ==============================================================================

from dataclasses import dataclass

from lustrum.primitives import diffpair, mos, rows
from lustrum.primitives.mos import ParameterError

PORTS = ("DA", "DB", "S", "B")
PARTNER = {net: diffpair.PARTNER[net] for net in ("DA", "DB")}


@dataclass(frozen=True)
class Params:
    """Sizes of a latch pair of `units` two-finger units a side.

    Any units of at least 1 is a legal schematic. Only an even count can be
    drawn, which `layout` checks.
    """
    kind: str = "nfet"
    w: float = 1.0
    l: float = 0.35
    units: int = 1

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, 2 * self.units)
        if self.units < 1:
            raise ParameterError(f"units = {self.units} must be at least 1")

    @property
    def fingers(self):
        """Fingers of each side."""
        return 2 * self.units


def patterns(units):
    """Unit order of the two rows, as the diffpair's."""
    return diffpair.patterns(units)


def row_nets(order):
    """Strip and gate nets of a row, each side's gate on the other side's drain."""
    other = {"A": "DB", "B": "DA"}
    strips, gates = ["S"], []
    for side in order:
        strips += [f"D{side}", "S"]
        gates += [other[side], other[side]]
    return strips, gates


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def module(params, name="latchpair", body="B"):
    latch = mos.new_module(name, PORTS, body)
    for side, other in (("A", "B"), ("B", "A")):
        for finger in range(params.fingers):
            instance = mos.unit(params.kind, params.w, params.l)(
                d=getattr(latch, f"D{side}"), g=getattr(latch, f"D{other}"),
                s=latch.S, b=getattr(latch, body))
            setattr(latch, f"m{side.lower()}{finger}", instance)
    return latch


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout(params, layout_db=None, name="latchpair"):
    """Two rows of `units` units each, the second the complement of the first.

    Each row holds `units` units, so the gate-area centroids of the two sides
    coincide only when `units` is even.
    """
    if params.units < 2 or params.units % 2:
        raise ParameterError(
            f"units = {params.units} must be even and at least 2 to be drawn, because each of "
            "the two rows holds that many units and only an even count puts the centroids "
            "of A and B together")
    first, second = patterns(params.units)
    return rows.row_cell(name, layout_db, params, [row_nets(first), row_nets(second)], PORTS,
                         PARTNER)
