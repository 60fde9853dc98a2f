# ==============================================================================
# counter_walks.toml    Decision sequences for the calibration counter
# ==============================================================================
# One letter a decision, sampled where the clock falls: P with OUTP high, N
# with OUTN high, U with neither and B with both. codes is the code after
# each decision, and frozen the decision after which the code holds.
# Decisions before enable_at are made with the counter held. U counts up,
# as the counter's hardware would count it, and the bench fails a run only
# when no decision of its walk resolves.

[[walk]]
name      = "down"
decisions = "PPPPNPNN"
codes     = "31 30 29 28 29 28 28 28"
frozen    = 6

[[walk]]
name      = "up"
decisions = "NNNPNPP"
codes     = "33 34 35 34 35 35 35"
frozen    = 5

[[walk]]
name      = "held_then_down"
decisions = "NNNPPNP"
codes     = "32 32 32 31 30 31 30"
frozen    = 7
enable_at = 4

[[walk]]
name      = "saturates_at_0"
decisions = "PPPPPPPPPPPPPPPPPPPPPPPPPPPPPPPPPN"
codes     = "31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 0 0"
frozen    = 33

[[walk]]
name      = "saturates_at_63"
decisions = "NNNNNNNNNNNNNNNNNNNNNNNNNNNNNNNNP"
codes     = "33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 63 63"
frozen    = 32

[[walk]]
name      = "turns_at_0"
decisions = "PPPPPPPPPPPPPPPPPPPPPPPPPPPPPPPPNP"
codes     = "31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 1 0"
frozen    = 34

[[walk]]
name      = "undecided_counts_up"
decisions = "PPUPN"
codes     = "31 30 31 30 30"
frozen    = 4

[[walk]]
name      = "both_high_stops_with_an_error"
decisions = "PPBNN"
codes     = "31 30 30 30 30"
frozen    = 3
error     = 3
