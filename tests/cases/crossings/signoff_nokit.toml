# ------------------------------------------------------------------------------
# signoff_nokit.toml    sign-off configuration for the crossing tests
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/limits_nokit.toml"

[vars]
top = "meerkat_iref"

[library]
cells     = ["meerkat_iref"]
layout    = "build/gds/{cell}.gds"
schematic = "build/sky130/iref/{cell}.spice"

[[cell]]
name  = "meerkat_iref"
ports = "vdd vss iout trim[4] trim[3] trim[2] trim[1] trim[0]"

[[bench]]
name = "trim"
deck = "build/sky130/iref/benches/trim.sp"
post = "python3 -m meerkat_bias.bench trim designs/sky130/iref/sizing.toml"
cell = "meerkat_iref"

[[bench]]
name = "loop"
deck = "build/sky130/iref/benches/loop.sp"
cell = "meerkat_iref"

[[bench]]
name = "supply"
deck = "build/sky130/iref/benches/supply.sp"
cell = "meerkat_iref"

[[bench]]
name = "tc"
deck = "build/sky130/iref/benches/tc.sp"
cell = "meerkat_iref"

[[fault]]
name  = "startup_open"
patch = "tests/faults/startup_open_sky130.patch"
fails = "spec:startup_zero"
