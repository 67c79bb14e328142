# ------------------------------------------------------------------------------
# sizing_sg13g2_small.toml    small SG13G2 sizing for the typed netlist
# ------------------------------------------------------------------------------
# The meerkat_iref structure with SG13G2 devices. It is not tuned to any
# output current and only has to simulate.

[block]
name    = "meerkat_iref"
kit     = "sg13g2"
vdd     = 1.2
vout    = 0.4

# ------------------------------------------------------------------------------
# I1 generator
# ------------------------------------------------------------------------------

[device.mi1]
model   = "sg13_lv_nmos"
w       = 0.5
l       = 20
series  = 4           # topology

[device.mp1]
model   = "sg13_lv_pmos"
w       = 2
l       = 2
fingers = 2

[device.mp6]
model   = "sg13_lv_pmos"
w       = 2
l       = 2
fingers = 4

# ------------------------------------------------------------------------------
# I2 generator
# ------------------------------------------------------------------------------

[device.mpb1]
model   = "sg13_lv_pmos"
w       = 2
l       = 8
fingers = 2

[device.mpb2]
model   = "sg13_lv_pmos"
w       = 2
l       = 8
fingers = 2

[device.mp10]
model   = "sg13_lv_pmos"
w       = 2
l       = 8

[device.mp2d]
model   = "sg13_lv_pmos"
w       = 2
l       = 8

[device.m15]
model   = "sg13_lv_nmos"
w       = 0.5
l       = 15
series  = 2           # topology

[device.m13]
model   = "sg13_lv_nmos"
w       = 0.5
l       = 15
series  = 2           # topology
stacks  = 4           # topology

[device.mn2d]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 4

[device.mn2s]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 4

# ------------------------------------------------------------------------------
# Translinear loop
# ------------------------------------------------------------------------------

[device.m6]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 4

[device.m17]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 48

[device.m10]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 48

[device.m18]
model   = "sg13_lv_nmos"
w       = 2
l       = 2
fingers = 4

[device.mdum]
model   = "sg13_lv_nmos"
w       = 2
l       = 2

# ------------------------------------------------------------------------------
# Output and start-up
# ------------------------------------------------------------------------------

[device.mpo]
model   = "sg13_lv_pmos"
w       = 2
l       = 8
fingers = 2

[device.mpout]
model   = "sg13_lv_pmos"
w       = 2
l       = 8
fingers = 8

[device.msp]
model   = "sg13_lv_pmos"
w       = 0.5
l       = 4

[device.msd]
model   = "sg13_lv_nmos"
w       = 1
l       = 1

[device.msu]
model   = "sg13_lv_nmos"
w       = 1
l       = 1

# ------------------------------------------------------------------------------
# Resistor and trim
# ------------------------------------------------------------------------------

[resistor]
model              = "rppd"
unit_l             = 10
unit_w             = 1
r0_units           = 48     # topology
degeneration_units = 4

[device.msw0]
model   = "sg13_lv_nmos"
w       = 2
l       = 1
fingers = 8

[device.msw1]
model   = "sg13_lv_nmos"
w       = 2
l       = 1
fingers = 4

[device.msw2]
model   = "sg13_lv_nmos"
w       = 2
l       = 1
fingers = 2

[device.msw3]
model   = "sg13_lv_nmos"
w       = 2
l       = 1

[device.msw4]
model   = "sg13_lv_nmos"
w       = 1
l       = 1

[device.mip]
model   = "sg13_lv_pmos"
w       = 1
l       = 1

[device.min]
model   = "sg13_lv_nmos"
w       = 0.5
l       = 1

[trim]
nominal_code = 12
target_ua    = 1.0
segments     = [1, 2, 4, 8, 16]
