# ------------------------------------------------------------------------------
# trim_law_tie.toml    trim law in steps of 1/64, exact in binary
# ------------------------------------------------------------------------------
# A target of 1 + 1/128 at 1 uA measured lies exactly between codes 11 and 12.

[trim]
nominal_code = 12
target_ua    = 1.0078125
law          = [
    1.187500, 1.171875, 1.156250, 1.140625,   # codes 0 to 3
    1.125000, 1.109375, 1.093750, 1.078125,   # codes 4 to 7
    1.062500, 1.046875, 1.031250, 1.015625,   # codes 8 to 11
    1.000000, 0.984375, 0.968750, 0.953125,   # codes 12 to 15
    0.937500, 0.921875, 0.906250, 0.890625,   # codes 16 to 19
    0.875000, 0.859375, 0.843750, 0.828125,   # codes 20 to 23
    0.812500, 0.796875, 0.781250, 0.765625,   # codes 24 to 27
    0.750000, 0.734375, 0.718750, 0.703125,   # codes 28 to 31
]
