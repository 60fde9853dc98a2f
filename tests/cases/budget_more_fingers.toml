# ==============================================================================
# budget_more_fingers.toml    More fingers, laid over the first sizing
# ==============================================================================

pair_units        = 4
reset_fingers     = 3
precharge_fingers = 7
latch_units       = 2
array_base        = 8
