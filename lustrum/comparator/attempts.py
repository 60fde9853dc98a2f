# ==============================================================================
# attempts.py    Recorded size sets of the comparator sizing
# ==============================================================================
# Each attempt is run whole by 'python -m lustrum size --checks --attempt NAME'
# and its figures are kept in the Comparator Sizing report with the commit.

# first sizing, one trimmed side, before both sides were trimmed
FIRST_SIZING = {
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
    "common_mode_v":      0.8,
}

# the study's variant G, both sides trimmed
STUDY_G = {
    "precharge_fingers":  2,
    "array_l":            1.0,
    "latch_tail_fingers": 1,
    "buffer_fingers":     1,
}

# core sized for offset: lower common mode, larger pair, reset devices and
# latch pfets, long static drivers against leakage at 125 C
OFFSET_CORE = dict(STUDY_G, **{
    "common_mode_v":      0.75,
    "pair_w":             2.0,
    "reset_w":            1.0,
    "reset_fingers":      2,
    "latch_p_w":          2.0,
    "latch_tail_fingers": 2,
    "precharge_fingers":  3,
    "static_l":           1.0,
})

# the offset core with a flatter trim curve: larger base group, larger
# precharge switch and longer units to win back the reach per code
FLAT_TRIM = dict(OFFSET_CORE, **{
    "array_base":         16,
    "precharge_fingers":  5,
    "array_l":            1.5,
})

# the flat trim with a stronger latch tail and buffers skewed for speed
FAST_LATCH = dict(FLAT_TRIM, **{
    "latch_tail_fingers": 3,
    "first_n_w":          1.0,
    "first_p_w":          0.42,
    "buffer_p_w":         1.0,
})

# the flat trim with the side inverters' pfets, the largest share of the
# offset budget, twice and four times as wide
WIDE_SIDE = dict(FLAT_TRIM, side_p_w=2.0)
WIDER_SIDE = dict(FLAT_TRIM, side_p_w=4.0)

# the plain double-tail core without trim, precharge gates on CLK, at the
# reference core's sizes (the latch pair's two fingers a side make its nfet
# 0.84 um, where the reference has 0.42 um)
REFERENCE_CORE = {
    "untrimmed":          1,
    "l":                  0.35,
    "pair_w":             2.0,
    "pair_l":             0.35,
    "pair_units":         2,
    "tail_w":             3.0,
    "tail_fingers":       1,
    "precharge_w":        0.55,
    "precharge_fingers":  1,
    "clock_n_w":          1.0,
    "clock_p_w":          2.0,
    "clock_fingers":      1,
    "latch_n_w":          0.42,
    "latch_p_w":          0.63,
    "latch_units":        1,
    "latch_tail_w":       1.2,
    "latch_tail_fingers": 1,
    "reset_w":            0.55,
    "reset_fingers":      1,
    "buffer_n_w":         0.42,
    "buffer_p_w":         0.84,
    "buffer_fingers":     1,
    "common_mode_v":      0.6,
}

# the reference core with its common mode raised, so that the pair is
# further above threshold at ss, -40 C
CORE_CM = dict(REFERENCE_CORE, common_mode_v=0.65)

# a small clock inverter and narrow, longer precharge switches against the
# CLK charge and pfet leakage, and a stronger latch tail, wider reset devices
# and a narrow first buffer pfet against the latch pfets' offset share
LEAN_CLOCK = dict(REFERENCE_CORE, **{
    "clock_n_w":          0.42,
    "clock_p_w":          0.42,
    "clock_l":            0.5,
    "precharge_w":        0.42,
    "precharge_l":        0.5,
    "first_p_w":          0.42,
    "reset_w":            0.7,
    "latch_tail_w":       1.6,
    "common_mode_v":      0.63,
})

# the lean clock with a longer, narrower input pair of the same gate area
# and a smaller tail
SETTLED_CORE = dict(LEAN_CLOCK, **{
    "pair_w":             1.4,
    "pair_l":             0.5,
    "tail_w":             2.0,
    "common_mode_v":      0.65,
})

# the settled core with a narrower pair and second buffer pfet
LEAN_BUFFER = dict(SETTLED_CORE, pair_w=1.3, buffer_p_w=0.63)

# the settled core at the benches' common mode of 0.75 V, the floor of the
# release paths below
BENCH_CORE = dict(SETTLED_CORE, common_mode_v=0.75)

# ------------------------------------------------------------------------------
# Release paths on the settled core
# ------------------------------------------------------------------------------
# Each adds a trimmed release path to the settled core, at a common mode of
# 0.75 V, which raised the least reach at ss, -40 C from 6.9 to 28.3 mV in a
# screening run of the built path (Comparator Sizing report, Section 20).

# the built release path: each side inverter's pfet reaches the supply
# through its array, with minimum units, a base group of 4, and 2 um
# precharge switches on the release
SETTLED_RELEASE = dict(SETTLED_CORE, **{
    "untrimmed":          0,
    "common_mode_v":      0.75,
    "precharge_w":        2.0,
    "precharge_l":        0.35,
    "precharge_fingers":  2,
    "side_n_w":           0.42,
    "side_p_w":           1.0,
    "array_w":            0.42,
    "array_l":            0.35,
    "array_base":         4,
    "low_w":              0.42,
    "static_l":           1.0,
})

# the built path with three precharge fingers, for reach
WIDE_RELEASE = dict(SETTLED_RELEASE, precharge_fingers=3)

# the built path with a base group of 8, against the large steps near
# codes 0 and 63
FLAT_RELEASE = dict(WIDE_RELEASE, array_base=8)

# the built path with a stronger tail, latch tail and first buffer nfet and
# narrower reset devices, for delay
FAST_RELEASE = dict(SETTLED_RELEASE, **{
    "tail_w":             3.0,
    "latch_tail_w":       2.4,
    "reset_w":            0.55,
    "first_n_w":          0.84,
})

# the built path with three precharge fingers and trim drivers that settle
# within a reset phase: bit drivers and trim inverters at L 0.35 and a 4 um
# LOW holder, for the calibration walk
SETTLED_TRIM = dict(WIDE_RELEASE, static_l=0.35, low_w=4.0)

# settled_trim with two precharge fingers of 2.5 um, between the reach of
# two and three 2 um fingers, for the delay
MIDDLE_TRIM = dict(SETTLED_TRIM, precharge_w=2.5, precharge_fingers=2)

# settled_trim with a base group of 12 and five 2 um precharge fingers, for
# a flatter curve near codes 0 and 63
BASE_TRIM = dict(SETTLED_TRIM, array_base=12, precharge_fingers=5)

# base_trim with 2.2 um fingers, for the reach at fs, -40 C
BROAD_TRIM = dict(BASE_TRIM, precharge_w=2.2)

# the array between the side inverter's pfet drain and the precharge gate,
# so that no charge stored on the supply side is dumped into the gate
GATE_RELEASE = dict(SETTLED_RELEASE, release="gate", precharge_fingers=1, array_base=8)

# the gate-side array with a 1 um precharge switch and a 2 um side pfet
GATE_SMALL = dict(GATE_RELEASE, precharge_w=1.0, side_p_w=2.0)

# the gate-side array with a base group of 16 and two precharge fingers
GATE_FLAT = dict(GATE_RELEASE, precharge_fingers=2, array_base=16)

# the built path with its tail driven from the inverted clock through a
# timing inverter, so that it turns on nearer the earliest release
TIMED_RELEASE = dict(WIDE_RELEASE, **{
    "tail_timing":        1,
    "timing_n_w":         0.42,
    "timing_p_w":         1.0,
})

# the timed tail on two precharge fingers with a stronger timing inverter
TIMED_FAST = dict(SETTLED_RELEASE, **{
    "tail_timing":        1,
    "timing_n_w":         0.42,
    "timing_p_w":         2.0,
})

# the timed tail with a weak, longer timing inverter, so that it turns on
# later still
TIMED_LATE = dict(TIMED_RELEASE, timing_p_w=0.42, timing_l=0.5)

# ------------------------------------------------------------------------------
# The core re-settled for sigma at the release path's common mode
# ------------------------------------------------------------------------------
# The release path needs a common mode near 0.75 V for its reach at ss,
# -40 C, where the settled core's latch pfet pair's share of the offset is
# 8.53 mV against 3.95 mV at 0.65 V (Comparator Sizing report, Section 20.1).

# the settled core at 0.70 V, between its own level and the release path's
LEVEL_CORE = dict(SETTLED_CORE, common_mode_v=0.70)

# the core at 0.70 V with two reset fingers a side, so that the latch nodes
# start lower against the latch pfets' share
RESET_CORE = dict(LEVEL_CORE, reset_fingers=2)

# the two reset fingers with a 2 um latch tail, for the delay
RESET_TAIL_CORE = dict(RESET_CORE, latch_tail_w=2.0)

# the two reset fingers at 0.72 V, nearer the release path's reach
RESET_LEVEL_CORE = dict(RESET_CORE, common_mode_v=0.72)

# one reset finger of 1 um at 0.70 V, between one and two fingers of 0.7 um
RESET_WIDE_CORE = dict(LEVEL_CORE, reset_w=1.0)

# ------------------------------------------------------------------------------
# Release paths on the re-settled core
# ------------------------------------------------------------------------------
# middle_trim's built path and trim drivers that settle within a reset phase,
# with a third precharge finger against the lower reach at 0.70 V
RESET_RELEASE = dict({key: value for key, value in MIDDLE_TRIM.items()
                      if key != "common_mode_v" and SETTLED_CORE.get(key) != value},
                     precharge_fingers=3)

# the path on the core with two reset fingers and a 2 um latch tail
TAIL_TRIM = dict(RESET_TAIL_CORE, **RESET_RELEASE)

# as tail_trim with 2.2 um switches, for energy and delay
NARROW_TAIL_TRIM = dict(TAIL_TRIM, precharge_w=2.2)

# the path on the core with one 1 um reset finger, the least energy of the
# re-settled cores
RESET_TRIM = dict(RESET_WIDE_CORE, **RESET_RELEASE)

# as narrow_tail_trim at 0.72 V, for reach
LEVEL_TAIL_TRIM = dict(NARROW_TAIL_TRIM, common_mode_v=0.72)

# reset_trim with 2.7 um switches, for the least reach of 18 mV at fs,
# -40 C, where reset_trim reaches 17.3 mV
REACH_TRIM = dict(RESET_TRIM, precharge_w=2.7)

# reset_trim with 2.9 um switches, for a margin on that reach
MARGIN_TRIM = dict(RESET_TRIM, precharge_w=2.9)

# the attempt whose sizes are the chosen SIZES of sizing.py
CHOSEN = "reach_trim"

ATTEMPTS = {
    "study_g":     dict(FIRST_SIZING, **STUDY_G),
    "offset_core": dict(FIRST_SIZING, **OFFSET_CORE),
    "flat_trim":   dict(FIRST_SIZING, **FLAT_TRIM),
    "fast_latch":  dict(FIRST_SIZING, **FAST_LATCH),
    "wide_side":   dict(FIRST_SIZING, **WIDE_SIDE),
    "wider_side":  dict(FIRST_SIZING, **WIDER_SIDE),
    "reference_core": REFERENCE_CORE,
    "core_cm":        CORE_CM,
    "lean_clock":     LEAN_CLOCK,
    "settled_core":   SETTLED_CORE,
    "lean_buffer":    LEAN_BUFFER,
    "bench_core":     BENCH_CORE,
    "level_core":       LEVEL_CORE,
    "reset_core":       RESET_CORE,
    "reset_tail_core":  RESET_TAIL_CORE,
    "reset_level_core": RESET_LEVEL_CORE,
    "reset_wide_core":  RESET_WIDE_CORE,
    "tail_trim":        TAIL_TRIM,
    "narrow_tail_trim": NARROW_TAIL_TRIM,
    "reset_trim":       RESET_TRIM,
    "reach_trim":       REACH_TRIM,
    "margin_trim":      MARGIN_TRIM,
    "level_tail_trim":  LEVEL_TAIL_TRIM,
    "settled_release": SETTLED_RELEASE,
    "wide_release":    WIDE_RELEASE,
    "flat_release":    FLAT_RELEASE,
    "fast_release":    FAST_RELEASE,
    "settled_trim":    SETTLED_TRIM,
    "middle_trim":     MIDDLE_TRIM,
    "base_trim":       BASE_TRIM,
    "broad_trim":      BROAD_TRIM,
    "gate_release":    GATE_RELEASE,
    "gate_small":      GATE_SMALL,
    "gate_flat":       GATE_FLAT,
    "timed_release":   TIMED_RELEASE,
    "timed_fast":      TIMED_FAST,
    "timed_late":      TIMED_LATE,
}

# the untrimmed core whose energy and delay are the floor of the release path
SETTLED = "settled_core"
