# ==============================================================================
# equations.py    The paper's equations and the mismatch helper
# ==============================================================================

import math

from lustrum.comparator import pelgrom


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
