# ==============================================================================
# test_benches.py    Delay, energy and offset benches on a known comparator
# ==============================================================================
# The behavioural comparator of tests/cases/fake_comparator.spice has a trip
# point, output delay, clock load and supply load that are worked out by hand
# in each case below. Its clock inverter is the level-1 stand-in for the two
# kit devices, which loads in milliseconds, except in one hand-worked case of
# each deck, which runs on the kit's own models.

import math
import re

import pytest

from lustrum.comparator import spice
from spice import DESIGN, ROOT, STAND_IN, fake

BENCHES = ROOT / "benches"
VDD = 1.2
BENCH_LOAD = 10e-15
STEP_MV = 1000 * 0.4001 / 2**13
DELAYS = {"delay": ("delay_5mv_ns",),
          "delay_overdrive": ("delay_1mv_ns", "delay_10mv_ns", "delay_50mv_ns")}
ENERGIES = ("energy_fj", "clock_fj")
OFFSETS = ("offset_mv", "ramp_offset_mv", "ramp_band_mv")


def run(bench, folder, deck=None, kit=False, **values):
    return spice.run(deck or BENCHES / f"{bench}.sp", folder, cells=[fake(**values)],
                     library=None if kit else STAND_IN)


def printed(found, names):
    return [name for name, _ in found if name in names]


def rc_ns(resistance, capacitance=1e-15):
    return 1e9 * resistance * (capacitance + BENCH_LOAD) * math.log(2)


def planted(bench, millivolts):
    """The bench with a source of `millivolts` in series with its INP pin."""
    text = (BENCHES / f"{bench}.sp").read_text()
    text, count = re.subn(r"^XDUT vdd vss clk inp ", "XDUT vdd vss clk inplant ", text, flags=re.M)
    assert count == 1
    return text.replace("\n.control\n", f"\nVPLANT inplant inp {millivolts}m\n.control\n", 1)


# ==============================================================================
# Delay
# ==============================================================================

@pytest.mark.parametrize("bench", DELAYS)
@pytest.mark.parametrize("rout", [20e3, 40e3])
def test_delay_is_the_rc_of_the_rising_output(tmp_path, bench, rout):
    # 20 kOhm * 11 fF * ln 2 = 152.5 ps; 40 kOhm doubles it
    found = run(bench, tmp_path, routp=rout, routn=rout, kit=True)
    for name in DELAYS[bench]:
        assert spice.figure(found, name) == pytest.approx(rc_ns(rout), abs=0.01)


@pytest.mark.parametrize("routp, routn", [(20e3, 40e3), (40e3, 20e3)])
def test_delay_at_5mv_is_the_worse_sign_in_either_order(tmp_path, routp, routn):
    found = run("delay", tmp_path, routp=routp, routn=routn)
    assert spice.figure(found, "delay_5mv_ns") == pytest.approx(rc_ns(40e3), abs=0.01)


@pytest.mark.parametrize("routp, routn", [(20e3, 40e3), (40e3, 20e3)])
def test_overdrives_are_taken_above_the_trip_point(tmp_path, routp, routn):
    # every drive of the long bench lies above the trip point, so OUTP's
    found = run("delay_overdrive", tmp_path, routp=routp, routn=routn)
    for name in DELAYS["delay_overdrive"]:
        assert spice.figure(found, name) == pytest.approx(rc_ns(routp), abs=0.01), name


@pytest.mark.parametrize("bench", DELAYS)
@pytest.mark.parametrize("tilt, worst", [
    # r at code 0 is 20k * 0.5, at code 63 20k * (1 + 0.5 * 31 / 32)
    (0.5, 20e3 * (1 + 0.5 * 31 / 32)),
    (-0.5, 20e3 * 1.5),
])
def test_delay_is_the_worst_code_in_either_order(tmp_path, bench, tilt, worst):
    found = run(bench, tmp_path, routp=20e3, routn=20e3, tilt=tilt)
    for name in DELAYS[bench]:
        assert spice.figure(found, name) == pytest.approx(rc_ns(worst), abs=0.01), name


def test_each_overdrive_is_printed_under_its_own_name(tmp_path):
    # r = 20 kOhm * (1 + 1 mV / overdrive): 2, 1.2, 1.1 and 1.02 times 20 kOhm
    found = run("delay", tmp_path / "short", routp=20e3, routn=20e3, slow=1)
    found += run("delay_overdrive", tmp_path / "long", routp=20e3, routn=20e3, slow=1)
    for name, millivolts in (("delay_1mv_ns", 1), ("delay_5mv_ns", 5), ("delay_10mv_ns", 10),
                             ("delay_50mv_ns", 50)):
        expected = rc_ns(20e3 * (1 + 1 / millivolts))
        assert spice.figure(found, name) == pytest.approx(expected, abs=0.01), name


@pytest.mark.parametrize("bench", DELAYS)
def test_delay_of_a_stuck_comparator_prints_nothing(tmp_path, bench):
    found = run(bench, tmp_path, stuck=1)
    assert printed(found, DELAYS[bench]) == []
    assert "does not decide" in (tmp_path / "run.out").read_text()


@pytest.mark.parametrize("bench", DELAYS)
def test_delay_with_the_other_output_kicked_past_half_prints_nothing(tmp_path, bench):
    # 80 fF from the clock's copy into 80 + 1 + 10 fF would lift OUTN by
    # 1.2 V * 80 / 91 = 1.05 V at the edge, and its reset of 1 kOhm * 91 fF
    # holds the peak to 0.76 V (0.83 V on the kit's models): past half the
    # supply, and back under 0.1 V 220 ps after the clock crosses it. OUTP,
    # behind 20 kOhm (220 ps), passes 80 % 354 ps after that, so every search
    # step reads a clean decision, and the drives above the trip point find
    # OUTN past half the supply.
    found = run(bench, tmp_path, cglitchn=80e-15, routp=20e3, routn=20e3)
    assert printed(found, DELAYS[bench]) == []
    assert "does not decide its own way" in (tmp_path / "run.out").read_text()


@pytest.mark.parametrize("bench", DELAYS)
def test_delay_beyond_the_window_prints_nothing(tmp_path, bench):
    # trip(0) = 32 * 7 = 224 mV lies outside the 200 mV window
    found = run(bench, tmp_path, early=7.0)
    assert printed(found, DELAYS[bench]) == []


@pytest.mark.parametrize("bench", DELAYS)
def test_delay_past_6ns_prints_nothing(tmp_path, bench):
    # 1 MOhm * 11 fF = 11 ns: the search itself sees no decision within 6 ns
    found = run(bench, tmp_path, routp=1e6, routn=1e6)
    assert printed(found, DELAYS[bench]) == []


@pytest.mark.parametrize("bench", DELAYS)
def test_delay_longer_than_the_evaluate_phase_is_still_read(tmp_path, bench):
    # 300 kOhm * 11 fF * ln 2 = 2.29 ns, past the 2 ns phase of 250 MHz
    found = run(bench, tmp_path, routp=300e3, routn=300e3)
    for name in DELAYS[bench]:
        assert spice.figure(found, name) == pytest.approx(rc_ns(300e3), abs=0.02), name


# ==============================================================================
# Energy
# ==============================================================================

@pytest.mark.parametrize("cclk", [100e-15, 200e-15])
def test_clock_energy_is_c_vdd_squared(tmp_path, cclk):
    # 100 fF * 1.44 V^2 = 144 fJ a decision, and nothing from VDD
    found = run("energy", tmp_path, cclk=cclk, kit=True)
    expected = 1e15 * cclk * VDD**2
    assert spice.figure(found, "clock_fj") == pytest.approx(expected, rel=0.03)
    assert spice.figure(found, "energy_fj") == pytest.approx(expected, rel=0.03)


def test_supply_energy_is_counted_over_two_cycles_per_two_decisions(tmp_path):
    # 1.44 V^2 / 48 kOhm * 4 ns = 120 fJ a decision from VDD, plus 144 fJ at CLK
    found = run("energy", tmp_path, cclk=100e-15, rleak=48e3)
    assert spice.figure(found, "energy_fj") == pytest.approx(264.0, rel=0.03)
    assert spice.figure(found, "clock_fj") == pytest.approx(144.0, rel=0.03)


@pytest.mark.parametrize("etilt, worst", [
    # VDD's share at code 63 is 120 * (1 + 0.5 * 31 / 32), at code 0 120 * 1.5
    (0.5, 120.0 * (1 + 0.5 * 31 / 32)),
    (-0.5, 120.0 * 1.5),
])
def test_energy_is_the_worst_code_in_either_order(tmp_path, etilt, worst):
    found = run("energy", tmp_path, cclk=1e-15, rleak=48e3, etilt=etilt)
    assert spice.figure(found, "energy_fj") == pytest.approx(worst + 1.44, rel=0.03)


def nanoseconds(text):
    return float(text.rstrip("n")) if text.endswith("n") else 1e9 * float(text)


def test_energy_input_changes_sign_in_the_middle_of_each_reset_phase():
    # the counted cycles' clock: rising at 0.2 ns, high for 1.98 ns plus a
    # 20 ps edge, every period
    text = (BENCHES / "energy.sp").read_text()
    period = nanoseconds(re.search(r"^set period = (\S+)$", text, flags=re.M).group(1))
    clock = re.search(r"alter @VCLKIN\[pulse\] = \[ \$supply 0 (\S+) 20p 20p (\S+) \$period \]",
                      text)
    rise, high = nanoseconds(clock.group(1)), nanoseconds(clock.group(2)) + 0.02
    sign = re.search(r"^VSIGN sign 0 pulse\((\S+) (\S+) (\S+) 20p 20p (\S+) (\S+)\)$", text,
                     flags=re.M)
    first, second = float(sign.group(1)), float(sign.group(2))
    delay, width, repeat = (nanoseconds(sign.group(index)) for index in (3, 4, 5))
    assert repeat == 2 * period and width + 0.02 == pytest.approx(period)

    # every change, and the level that each rising clock edge sees
    changes = [delay + index * period for index in range(4)]
    for change in changes:
        cycle = math.floor((change - rise) / period)
        middle = rise + cycle * period + high + (period - high) / 2
        assert change == pytest.approx(middle, abs=0.05)
    levels = [first if ((rise + index * period - delay) // period) % 2 else second
              for index in range(4)]
    levels = [first if rise + index * period < delay else level
              for index, level in enumerate(levels)]
    assert levels == [1, -1, 1, -1]


def test_energy_of_a_stuck_comparator_prints_nothing(tmp_path):
    found = run("energy", tmp_path, stuck=1, cclk=100e-15)
    assert printed(found, ENERGIES) == []


def test_energy_of_cycles_that_do_not_decide_prints_nothing(tmp_path):
    # 300 kOhm * 11 fF = 3.3 ns: the search decides within 6 ns, but an output
    # reaches 0.53 V, below half the supply, 1.9 ns into a 250 MHz phase
    found = run("energy", tmp_path, routp=300e3, routn=300e3)
    assert printed(found, ENERGIES) == []


# ==============================================================================
# Offset
# ==============================================================================

@pytest.mark.parametrize("offset", [3.0, -4.0])
def test_offset_is_the_trip_point_at_code_32(tmp_path, offset):
    # trip(32) = offset
    found = run("offset", tmp_path, offset=offset, kit=True)
    assert spice.figure(found, "offset_mv") == pytest.approx(offset, abs=STEP_MV)
    # the ramp reads the input at the clock edge, 1.98 ns before the read
    assert spice.figure(found, "ramp_offset_mv") == pytest.approx(offset, abs=0.06)


@pytest.mark.parametrize("millivolts", [2, -2])
def test_a_planted_input_offset_moves_both_figures_the_other_way(tmp_path, millivolts):
    # INP reaches the comparator millivolts higher, so the bench's trip point
    # lies millivolts lower
    found = run("offset", tmp_path, deck=planted("offset", millivolts))
    assert spice.figure(found, "offset_mv") == pytest.approx(-millivolts, abs=STEP_MV)
    assert spice.figure(found, "ramp_offset_mv") == pytest.approx(-millivolts, abs=0.06)


def test_offset_of_a_stuck_comparator_prints_nothing(tmp_path):
    found = run("offset", tmp_path, stuck=1)
    assert printed(found, OFFSETS) == []


def test_a_ramp_whose_cycles_do_not_decide_prints_nothing(tmp_path):
    # 300 kOhm * 11 fF = 3.3 ns: the bisection decides within 6 ns, but no
    # cycle of the ramp reaches half the supply within its 2 ns phase
    found = run("offset", tmp_path, routp=300e3, routn=300e3)
    assert printed(found, OFFSETS) == []
    assert "the ramp does not read low, then high" in (tmp_path / "run.out").read_text()


# ==============================================================================
# Offset on the nominal schematic at tt, 27 C
# ==============================================================================

def test_ramp_and_bisection_agree_and_follow_a_planted_offset(tmp_path):
    import concurrent.futures

    from lustrum.comparator import runs, sizing
    cells = [runs.netlist(sizing.SIZES), runs.design_parameters(sizing.SIZES)]
    decks = {"nominal": BENCHES / "offset.sp", "planted": planted("offset", 2)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(spice.run, deck, tmp_path / name, cells=cells)
                   for name, deck in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    nominal, shifted = (spice.figure(found[name], "offset_mv") for name in decks)
    ramp, ramp_shifted = (spice.figure(found[name], "ramp_offset_mv") for name in decks)
    assert abs(ramp - nominal) <= 0.3
    # 2 mV more at the comparator's INP moves the bench's trip point 2 mV down
    assert shifted - nominal == pytest.approx(-2.0, abs=0.1)
    assert ramp_shifted - ramp == pytest.approx(-2.0, abs=0.1)


# ==============================================================================
# Kickback
# ==============================================================================
# The fake's pins hold cpin and are kicked by a copy of the clock through
# ckickp and ckickn, so each clock edge puts Q = ckick VDD into
# C = cpin + ckick behind 1 kOhm. With C = 400 fF (tau = 400 ps) the peak is
# Q / C less the decay during the clock's edge, a few percent, and it has
# decayed to under 1 % by the next edge.

def kick_mv(ckick, cpin=396e-15):
    return 1000 * ckick * VDD / (cpin + ckick)


def test_kickback_is_the_charge_over_the_pin_capacitance(tmp_path):
    found = run("kickback", tmp_path, ckickp=4e-15, ckickn=4e-15, cpin=396e-15, kit=True)
    assert kick_mv(4e-15) == pytest.approx(12.0)
    assert 0.92 * kick_mv(4e-15) < spice.figure(found, "kickback_mv") < kick_mv(4e-15)


@pytest.mark.parametrize("ckickp, ckickn", [(4e-15, 2e-15), (2e-15, 4e-15)])
def test_kickback_is_the_greater_pin_in_either_order(tmp_path, ckickp, ckickn):
    # on the kit's models, because the stand-in's slower clock edge lets the
    # kick decay further, to 10.76 mV
    found = run("kickback", tmp_path, ckickp=ckickp, ckickn=ckickn, cpin=396e-15, kit=True)
    assert 0.92 * kick_mv(4e-15) < spice.figure(found, "kickback_mv") < kick_mv(4e-15)


def test_kickback_of_a_quiet_comparator_is_near_zero(tmp_path):
    found = run("kickback", tmp_path)
    assert spice.figure(found, "kickback_mv") == pytest.approx(0, abs=0.01)


def test_kickback_of_a_stuck_comparator_prints_nothing(tmp_path):
    found = run("kickback", tmp_path, stuck=1)
    assert printed(found, ("kickback_mv",)) == []
    assert "no decision in the read cycle" in (tmp_path / "run.out").read_text()


# ==============================================================================
# Low supply
# ==============================================================================
# A scripted comparator plays one decision a 50 MHz cycle, whatever its
# inputs: P with OUTP high, N with OUTN high, U with neither by the clock's
# fall. The walk PNP freezes the counter at code 31 on its third decision,
# and the 16 decisions after it are asked for at +10, -10, +10 ... mV.

LOW_PERIOD_NS = 20.0
WALK = "PNP"
RIGHT = "PN" * 8


def scripted(decisions):
    def waveform(letter):
        points = ["0 0"]
        for index, played in enumerate(decisions):
            rise = 0.2 + LOW_PERIOD_NS * index
            level = VDD if played == letter else 0
            points += [f"{rise + 0.5:.3f}n 0", f"{rise + 0.52:.3f}n {level}",
                       f"{rise + 10.3:.3f}n {level}", f"{rise + 10.32:.3f}n 0"]
        return " ".join(points)

    return ("* scripted comparator for the low-supply bench\n"
            ".subckt comparator VDD VSS CLK INP INN OUTP OUTN TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0\n"
            f"VP OUTP VSS pwl({waveform('P')})\n"
            f"VN OUTN VSS pwl({waveform('N')})\n"
            ".ends\n")


def play(folder, decisions, kit=False):
    return spice.run(BENCHES / "lowvdd.sp", folder, cells=[scripted(decisions), DESIGN], vdd=VDD,
                     library=None if kit else STAND_IN)


def test_right_decisions_count_none(tmp_path):
    found = play(tmp_path, WALK + RIGHT, kit=True)
    assert spice.figure(found, "wrong_decisions") == 0
    assert spice.figure(found, "code") == 31
    assert spice.figure(found, "decisions") == 3


def test_one_late_and_one_wrong_decision_count_two(tmp_path):
    # the 4th decision (-10 mV) does not resolve, the 9th (+10 mV) goes the wrong way
    planted = list(RIGHT)
    planted[3] = "U"
    planted[8] = "N"
    found = play(tmp_path, WALK + "".join(planted))
    assert spice.figure(found, "wrong_decisions") == 2


def test_a_walk_that_never_resolves_prints_nothing(tmp_path):
    found = play(tmp_path, "U" * 40)
    assert printed(found, ("wrong_decisions",)) == []
    assert "no decision resolved" in (tmp_path / "run.out").read_text()


def test_low_supply_of_a_stuck_comparator_prints_nothing(tmp_path):
    found = run("lowvdd", tmp_path, stuck=1)
    assert printed(found, ("wrong_decisions",)) == []
