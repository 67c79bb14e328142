# ------------------------------------------------------------------------------
# trim_law_p100.toml     trim law with exponent 1, Ru/R0 0.02
# ------------------------------------------------------------------------------

[trim]
nominal_code = 12
target_ua    = 1.0
law          = [
    1.2400000000, 1.2156862745, 1.1923076923, 1.1698113208,   # codes 0 to 3
    1.1481481481, 1.1272727273, 1.1071428571, 1.0877192982,   # codes 4 to 7
    1.0689655172, 1.0508474576, 1.0333333333, 1.0163934426,   # codes 8 to 11
    1.0000000000, 0.9841269841, 0.9687500000, 0.9538461538,   # codes 12 to 15
    0.9393939394, 0.9253731343, 0.9117647059, 0.8985507246,   # codes 16 to 19
    0.8857142857, 0.8732394366, 0.8611111111, 0.8493150685,   # codes 20 to 23
    0.8378378378, 0.8266666667, 0.8157894737, 0.8051948052,   # codes 24 to 27
    0.7948717949, 0.7848101266, 0.7750000000, 0.7654320988,   # codes 28 to 31
]
