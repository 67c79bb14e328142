# ------------------------------------------------------------------------------
# trim_law_p085.toml     trim law with exponent 0.85, Ru/R0 0.02
# ------------------------------------------------------------------------------

[trim]
nominal_code = 12
target_ua    = 1.0
law          = [
    1.2006279033, 1.1805877875, 1.1612616768, 1.1426111215,   # codes 0 to 3
    1.1246004170, 1.1071963617, 1.0903680395, 1.0740866254,   # codes 4 to 7
    1.0583252103, 1.0430586432, 1.0282633892, 1.0139174005,   # codes 8 to 11
    1.0000000000, 0.9864917760, 0.9733744856, 0.9606309680,   # codes 12 to 15
    0.9482450644, 0.9362015456, 0.9244860457, 0.9130850013,   # codes 16 to 19
    0.9019855956, 0.8911757077, 0.8806438654, 0.8703792022,   # codes 20 to 23
    0.8603714177, 0.8506107405, 0.8410878950, 0.8317940696,   # codes 24 to 27
    0.8227208881, 0.8138603830, 0.8052049705, 0.7967474277,   # codes 28 to 31
]
