# ==============================================================================
# switcharray.py    Binary-weighted groups of switched unit devices
# ==============================================================================

from dataclasses import dataclass

import hdl21 as h

from lustrum.primitives import mos, rows
from lustrum.primitives.mos import ParameterError


@dataclass(frozen=True)
class Params:
    kind: str = "pfet"
    w: float = 0.42
    l: float = 0.35
    bits: int = 6
    base_units: int = 0

    def __post_init__(self):
        mos.check_device(self.kind, self.w, self.l, self.units)
        if not 1 <= self.bits <= 8:
            raise ParameterError(f"bits = {self.bits} must be from 1 to 8")
        if self.base_units < 0:
            raise ParameterError(f"base_units = {self.base_units} must not be negative")

    @property
    def units(self):
        """Every unit device, base group included."""
        return 2 ** self.bits - 1 + self.base_units

    @property
    def ports(self):
        names = ["COM", "TOP"] + [f"BIT_{bit}" for bit in reversed(range(self.bits))]
        return tuple(names + (["ON"] if self.base_units else []) + ["B"])


def trailing_zeros(value):
    count = 0
    while value % 2 == 0:
        value //= 2
        count += 1
    return count


def placement(bits, base_units):
    """Gate net of every unit along the row.

    Position p of 1 .. 2^bits - 1 goes to the group set by the trailing zeros
    of p, so the MSB takes every odd position and the LSB the middle one, and
    every group is centred on the middle of the row. The base group is split
    between the two ends.
    """
    order = [f"BIT_{bits - 1 - trailing_zeros(position)}" for position in range(1, 2 ** bits)]
    left = (base_units + 1) // 2
    return ["ON"] * left + order + ["ON"] * (base_units - left)


def row_nets(gates):
    strips = [("COM", "TOP")[index % 2] for index in range(len(gates) + 1)]
    return strips, list(gates)


def module(params, name="switcharray", body="B"):
    array = h.Module(name=name)
    array.COM = h.Inout()
    array.TOP = h.Inout()
    array.BIT = h.Input(width=params.bits)
    if params.base_units:
        array.ON = h.Input()
    setattr(array, body, h.Inout())
    primitive = mos.unit(params.kind, params.w, params.l)
    for bit in range(params.bits):
        for unit in range(2 ** bit):
            instance = primitive(d=array.COM, g=array.BIT[bit], s=array.TOP, b=getattr(array, body))
            setattr(array, f"m{bit}_{unit}", instance)
    for unit in range(params.base_units):
        instance = primitive(d=array.COM, g=array.ON, s=array.TOP, b=getattr(array, body))
        setattr(array, f"mbase_{unit}", instance)
    return array


def layout(params, layout_db=None, name="switcharray"):
    gates = placement(params.bits, params.base_units)
    return rows.row_cell(name, layout_db, params, [row_nets(gates)], params.ports)
