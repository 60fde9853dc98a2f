# ==============================================================================
# mirror.py    Current mirror of repeated units in one row
# ==============================================================================

from dataclasses import dataclass

from lustrum.primitives import mos, rows
from lustrum.primitives.mos import ParameterError

PORTS = ("DIN", "DOUT", "S", "B")


@dataclass(frozen=True)
class Params:
    kind: str = "nfet"
    w: float = 1.0
    l: float = 1.0
    reference_units: int = 2
    ratio: int = 1
    current_ua: float = 10.0

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, 2 * self.reference_units)
        if int(self.ratio) != self.ratio or self.ratio < 1:
            raise ParameterError(f"ratio = {self.ratio} must be a whole number of at least 1")
        if self.reference_units < 1:
            raise ParameterError(f"reference_units = {self.reference_units} must be at least 1")
        if not self.current_ua > 0:
            raise ParameterError(f"current_ua = {self.current_ua} must be above 0")

    @property
    def output_units(self):
        return self.reference_units * self.ratio


def pattern(reference_units, ratio):
    """Reference units placed mirror-symmetric among the output units."""
    total = reference_units * (1 + ratio)
    order = ["O"] * total
    for index in range(reference_units // 2):
        position = int((index + 0.5) * total / reference_units)
        order[position] = order[total - 1 - position] = "R"
    if reference_units % 2:
        order[total // 2] = "R"
    return order


def row_nets(order):
    drains = {"R": "DIN", "O": "DOUT"}
    strips, gates = ["S"], []
    for unit in order:
        strips += [drains[unit], "S"]
        gates += ["DIN", "DIN"]
    return strips, gates


def module(params, name="mirror", body="B"):
    mirror = mos.new_module(name, PORTS, body)
    for prefix, drain, units in (("mr", mirror.DIN, params.reference_units),
                                 ("mo", mirror.DOUT, params.output_units)):
        for finger in range(2 * units):
            instance = mos.unit(params.kind, params.w, params.l)(d=drain, g=mirror.DIN, s=mirror.S, b=getattr(mirror, body))
            setattr(mirror, f"{prefix}{finger}", instance)
    return mirror


def layout(params, layout_db=None, name="mirror"):
    order = pattern(params.reference_units, params.ratio)
    return rows.row_cell(name, layout_db, params, [row_nets(order)], PORTS)
