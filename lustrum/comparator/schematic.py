# ==============================================================================
# schematic.py    Hdl21 module of the trimmed double-tail comparator
# ==============================================================================

import hdl21 as h

from lustrum.primitives import diffpair, latchpair, switcharray
from lustrum.primitives.mos import unit

TRIM_BITS = 6
MID_CODE = 32
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "TRIM")

# supply groups of the sizing-only split variant, each on a pin of its own
SUPPLY_GROUPS = {
    "VPRE": "precharge switches",
    "VREL": "arrays and side inverters",
    "VLAT": "latch tail",
    "VBUF": "output buffers",
    "VCLK": "clock inverter",
}

# size names, the optional ones defaulting to l or to the buffer's widths
REQUIRED_SIZES = {
    "l", "pair_w", "pair_l", "pair_units", "tail_w", "tail_fingers", "precharge_w",
    "precharge_fingers", "clock_n_w", "clock_p_w", "clock_fingers", "side_n_w", "side_p_w",
    "array_w", "array_l", "array_base", "low_w", "latch_n_w", "latch_p_w", "latch_units",
    "latch_tail_w", "latch_tail_fingers", "reset_w", "reset_fingers", "buffer_n_w", "buffer_p_w",
    "buffer_fingers", "common_mode_v",
}
OPTIONAL_SIZES = {"tail_l", "side_l", "static_l", "latch_p_l", "latch_tail_l", "first_n_w",
                  "first_p_w", "reset_l", "precharge_l", "buffer_l", "clock_l",
                  "release", "tail_timing", "timing_n_w", "timing_p_w", "timing_l", "low_l",
                  "bit_l"}

# Where each side's trim array sits (size release). With "supply", the
# built release path, the array lies between the supply and the side
# inverter's pfet source. With "gate", the pfet's source is on the supply
# and the array lies between its drain and the precharge gate, so that no
# charge stored on the supply side of the array is dumped into the gate at
# the release.
RELEASES = ("supply", "gate")

# With tail_timing = 1 the preamplifier tail is driven from the inverted
# clock through a timing inverter (timing_n_w, timing_p_w, timing_l), so that
# it turns on one inverter delay after the clock edge, nearer the earliest
# release, rather than at the edge.
TIMING_SIZES = {"timing_n_w", "timing_p_w", "timing_l"}

# The untrimmed core (size untrimmed = 1) is the plain double-tail comparator:
# its precharge gates are on CLK, and it has no side inverters, arrays, bit
# drivers or LOW holder, so it takes none of these sizes. Its TRIM pins stay,
# unconnected, so that every bench runs it unchanged.
TRIM_SIZES = {"side_n_w", "side_p_w", "side_l", "array_w", "array_l", "array_base", "low_w",
              "static_l", "release", "tail_timing", "timing_n_w", "timing_p_w", "timing_l", "low_l",
              "bit_l"}


def release(sizes):
    """Where the trim arrays sit, one of RELEASES; any other value raises."""
    found = sizes.get("release", "supply")
    if found not in RELEASES:
        raise KeyError(f"sizes: release is {found!r}, not one of {', '.join(RELEASES)}")
    return found


def tail_timing(sizes):
    """True when the tail is driven through the timing inverter; any value but 0 or 1 raises."""
    flag = sizes.get("tail_timing", 0)
    if flag not in (0, 1):
        raise KeyError(f"sizes: tail_timing is {flag!r}, not 0 or 1")
    return flag == 1


def untrimmed(sizes):
    """True for the untrimmed core; any value but 0 or 1 raises."""
    flag = sizes.get("untrimmed", 0)
    if flag not in (0, 1):
        raise KeyError(f"sizes: untrimmed is {flag!r}, not 0 or 1")
    return flag == 1


def check_sizes(sizes):
    """Raise on a missing or unknown size name, so that a misspelled one is not run."""
    if untrimmed(sizes):
        required = REQUIRED_SIZES - TRIM_SIZES
        allowed = required | (OPTIONAL_SIZES - TRIM_SIZES) | {"untrimmed"}
    else:
        required = REQUIRED_SIZES
        allowed = REQUIRED_SIZES | OPTIONAL_SIZES | {"untrimmed"}
    if not untrimmed(sizes):
        release(sizes)
        if tail_timing(sizes):
            required = required | {"timing_n_w", "timing_p_w"}
        else:
            allowed = allowed - TIMING_SIZES
    missing = sorted(required - set(sizes))
    unknown = sorted(set(sizes) - allowed)
    if missing or unknown:
        raise KeyError(f"sizes: missing {', '.join(missing) or 'none'}; "
                       f"unknown {', '.join(unknown) or 'none'}")


def inverter(name, n_w, p_w, l, fingers=1):
    """Inverter of `fingers` parallel fingers, each n_w and p_w wide."""
    cell = h.Module(name=name)
    for port in ("A", "Y", "VDD", "VSS"):
        setattr(cell, port, h.Inout())
    for finger in range(fingers):
        setattr(cell, f"mn{finger}", unit("nfet", n_w, l)(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS))
        setattr(cell, f"mp{finger}", unit("pfet", p_w, l)(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD))
    return cell


def bit_driver(name, n_w, p_w, l):
    """Inverter whose low side is the shared node LOW, not ground."""
    cell = h.Module(name=name)
    for port in ("A", "Y", "LOW", "VDD", "VSS"):
        setattr(cell, port, h.Inout())
    cell.mn = unit("nfet", n_w, l)(d=cell.Y, g=cell.A, s=cell.LOW, b=cell.VSS)
    cell.mp = unit("pfet", p_w, l)(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    return cell


def side_inverter(name, n_w, p_w, l, mid=False):
    """Inverter whose pull-up source TOP is brought out, for the trim array.

    With mid, the pfet's drain is brought out as MID as well, for a trim array
    between it and Y.
    """
    cell = h.Module(name=name)
    for port in ("A", "Y", "MID", "TOP", "VSS", "VDD") if mid else ("A", "Y", "TOP", "VSS", "VDD"):
        setattr(cell, port, h.Inout())
    cell.mn = unit("nfet", n_w, l)(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    cell.mp = unit("pfet", p_w, l)(d=cell.MID if mid else cell.Y, g=cell.A, s=cell.TOP,
                                   b=cell.VDD)
    return cell


def repeat(parent, prefix, count, make, **connections):
    for index in range(count):
        setattr(parent, f"{prefix}{index}", make(**connections))


def module(sizes, name="comparator", split=False):
    """The comparator from a sizing dictionary (see sizing.py).

    With split, each supply group of SUPPLY_GROUPS gets its own pin after the
    ports of PORTS, so that an energy run can tell the groups apart. Bodies,
    bit drivers and the LOW holder stay on VDD. The signed-off block is the
    one without split.
    """
    check_sizes(sizes)
    core = untrimmed(sizes)
    l = sizes["l"]
    top = h.Module(name=name)
    for port in PORTS:
        if port == "TRIM":
            top.TRIM = h.Input(width=TRIM_BITS)
        else:
            setattr(top, port, h.Inout())
    if split:
        for port in SUPPLY_GROUPS:
            setattr(top, port, h.Inout())
    vdd, vss = top.VDD, top.VSS
    vpre, vrel, vlat, vbuf, vclk = ([getattr(top, port) for port in SUPPLY_GROUPS] if split
                                    else [vdd] * len(SUPPLY_GROUPS))
    for net in ("tail", "da", "db", "clkb", "pa", "pb", "ta", "tb", "xa", "xb", "xt", "ya", "yb",
                "low", "clkt"):
        setattr(top, net, h.Signal())
    top.bita = h.Signal(width=TRIM_BITS)
    top.bitb = h.Signal(width=TRIM_BITS)
    top.trimn = h.Signal(width=TRIM_BITS)

    # preamplifier
    pair = diffpair.module(diffpair.Params("nfet", w=sizes["pair_w"], l=sizes["pair_l"],
                                           units=sizes["pair_units"]), name=f"{name}_pair")
    top.pair = pair(DA=top.da, DB=top.db, GA=top.INP, GB=top.INN, S=top.tail, B=vss)
    timed = not core and tail_timing(sizes)
    repeat(top, "mtail", sizes["tail_fingers"],
           unit("nfet", sizes["tail_w"], sizes.get("tail_l", l)),
           d=top.tail, g=top.clkt if timed else top.CLK, s=vss, b=vss)
    precharge = unit("pfet", sizes["precharge_w"], sizes.get("precharge_l", l))
    repeat(top, "mprea", sizes["precharge_fingers"], precharge,
           d=top.da, g=top.CLK if core else top.pa, s=vpre, b=vdd)
    repeat(top, "mpreb", sizes["precharge_fingers"], precharge,
           d=top.db, g=top.CLK if core else top.pb, s=vpre, b=vdd)

    # clock path
    clock = inverter(f"{name}_clock_inverter", sizes["clock_n_w"], sizes["clock_p_w"],
                     sizes.get("clock_l", l), sizes["clock_fingers"])
    top.clock = clock(A=top.CLK, Y=top.clkb, VDD=vclk, VSS=vss)
    if timed:
        timing = inverter(f"{name}_timing_inverter", sizes["timing_n_w"], sizes["timing_p_w"],
                          sizes.get("timing_l", l))
        top.timing = timing(A=top.clkb, Y=top.clkt, VDD=vrel, VSS=vss)
    if not core:
        trimmed_release(top, sizes, name, vrel)
    latch_and_buffers(top, sizes, name, vlat, vbuf)
    return top


def trimmed_release(top, sizes, name, vrel):
    """Side inverters, trim arrays, bit drivers and the LOW holder."""
    l = sizes["l"]
    vdd, vss = top.VDD, top.VSS
    array = switcharray.module(switcharray.Params("pfet", w=sizes["array_w"], l=sizes["array_l"],
                                                  bits=TRIM_BITS, base_units=sizes["array_base"]),
                               name=f"{name}_trim_array")
    gate = release(sizes) == "gate"
    side = side_inverter(f"{name}_side_inverter", sizes["side_n_w"], sizes["side_p_w"],
                         sizes.get("side_l", l), mid=gate)
    if gate:
        top.sidea = side(A=top.clkb, Y=top.pa, MID=top.ta, TOP=vrel, VSS=vss, VDD=vdd)
        top.sideb = side(A=top.clkb, Y=top.pb, MID=top.tb, TOP=vrel, VSS=vss, VDD=vdd)
        top.arraya = array(COM=top.pa, TOP=top.ta, BIT=top.bita, ON=top.low, B=vdd)
        top.arrayb = array(COM=top.pb, TOP=top.tb, BIT=top.bitb, ON=top.low, B=vdd)
    else:
        top.sidea = side(A=top.clkb, Y=top.pa, TOP=top.ta, VSS=vss, VDD=vdd)
        top.sideb = side(A=top.clkb, Y=top.pb, TOP=top.tb, VSS=vss, VDD=vdd)
        top.arraya = array(COM=top.ta, TOP=vrel, BIT=top.bita, ON=top.low, B=vdd)
        top.arrayb = array(COM=top.tb, TOP=vrel, BIT=top.bitb, ON=top.low, B=vdd)

    # Side A's array takes the inverted TRIM bits and side B's the bits
    # themselves, through one more inverter of the same size, so code c turns
    # c units on at side A and 63 - c at side B and every bit sees two equal
    # gates. Every gate that is on, base groups included, reaches ground
    # through the one shared node LOW, so that the kick from the array
    # channels at each release moves all on-gates alike. With drivers of
    # their own to ground, the 32-unit group was kicked harder than the five
    # below it, and code 31 released side A earlier than code 32.
    static_l = sizes.get("static_l", l)
    bit = bit_driver(f"{name}_bit_driver", 0.42, 0.42, sizes.get("bit_l", static_l))
    complement = inverter(f"{name}_trim_inverter", 0.42, 0.42, static_l)
    for index in range(TRIM_BITS):
        setattr(top, f"bitinva{index}", bit(A=top.TRIM[index], Y=top.bita[index], LOW=top.low,
                                            VDD=vdd, VSS=vss))
        setattr(top, f"triminv{index}", complement(A=top.TRIM[index], Y=top.trimn[index],
                                                   VDD=vdd, VSS=vss))
        setattr(top, f"bitinvb{index}", bit(A=top.trimn[index], Y=top.bitb[index], LOW=top.low,
                                            VDD=vdd, VSS=vss))
    top.mlow = unit("nfet", sizes["low_w"], sizes.get("low_l", l))(d=top.low, g=vdd, s=vss,
                                                                   b=vss)


def latch_and_buffers(top, sizes, name, vlat, vbuf):
    """Latch with its reset devices and tail, and the output buffers."""
    l = sizes["l"]
    vdd, vss = top.VDD, top.VSS

    # latch with its reset devices and tail
    nlatch = latchpair.module(latchpair.Params("nfet", w=sizes["latch_n_w"], l=l,
                                               units=sizes["latch_units"]), name=f"{name}_latch_n")
    platch = latchpair.module(latchpair.Params("pfet", w=sizes["latch_p_w"],
                                               l=sizes.get("latch_p_l", l),
                                               units=sizes["latch_units"]), name=f"{name}_latch_p")
    top.nlatch = nlatch(DA=top.xa, DB=top.xb, S=vss, B=vss)
    top.platch = platch(DA=top.xa, DB=top.xb, S=top.xt, B=vdd)
    repeat(top, "mltail", sizes["latch_tail_fingers"],
           unit("pfet", sizes["latch_tail_w"], sizes.get("latch_tail_l", l)),
           d=top.xt, g=top.clkb, s=vlat, b=vdd)
    reset = unit("nfet", sizes["reset_w"], sizes.get("reset_l", l))
    repeat(top, "mreseta", sizes["reset_fingers"], reset, d=top.xa, g=top.da, s=vss, b=vss)
    repeat(top, "mresetb", sizes["reset_fingers"], reset, d=top.xb, g=top.db, s=vss, b=vss)

    # output buffers, low during reset like the latch nodes
    buffer_l = sizes.get("buffer_l", l)
    first = inverter(f"{name}_buffer_first", sizes.get("first_n_w", sizes["buffer_n_w"]),
                     sizes.get("first_p_w", sizes["buffer_p_w"]), buffer_l)
    second = inverter(f"{name}_buffer_second", sizes["buffer_n_w"], sizes["buffer_p_w"], buffer_l,
                      sizes["buffer_fingers"])
    top.bufa1 = first(A=top.xa, Y=top.ya, VDD=vbuf, VSS=vss)
    top.bufb1 = first(A=top.xb, Y=top.yb, VDD=vbuf, VSS=vss)
    top.bufa2 = second(A=top.ya, Y=top.OUTP, VDD=vbuf, VSS=vss)
    top.bufb2 = second(A=top.yb, Y=top.OUTN, VDD=vbuf, VSS=vss)
