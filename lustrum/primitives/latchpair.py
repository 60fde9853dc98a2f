# ==============================================================================
# latchpair.py    Cross-coupled pair, interdigitated, with end dummies
# ==============================================================================

from dataclasses import dataclass

from lustrum.primitives import mos, rows
from lustrum.primitives.mos import ParameterError

PORTS = ("DA", "DB", "S", "B")


@dataclass(frozen=True)
class Params:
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


def pattern(units):
    """Units alternate side by side, ABAB..., so both sides share the row."""
    return ["A" if index % 2 == 0 else "B" for index in range(2 * units)]


def row_nets(order):
    """Each side's gate sits on the other side's drain."""
    other = {"A": "DB", "B": "DA"}
    strips, gates = ["S"], []
    for side in order:
        strips += [f"D{side}", "S"]
        gates += [other[side], other[side]]
    return strips, gates


def module(params, name="latchpair", body="B"):
    latch = mos.new_module(name, PORTS, body)
    for side, other in (("A", "B"), ("B", "A")):
        for finger in range(params.fingers):
            instance = mos.unit(params.kind, params.w, params.l)(
                d=getattr(latch, f"D{side}"), g=getattr(latch, f"D{other}"),
                s=latch.S, b=getattr(latch, body))
            setattr(latch, f"m{side.lower()}{finger}", instance)
    return latch


def layout(params, layout_db=None, name="latchpair"):
    return rows.row_cell(name, layout_db, params, [row_nets(pattern(params.units))], PORTS)
