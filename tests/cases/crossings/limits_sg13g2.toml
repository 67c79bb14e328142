# ------------------------------------------------------------------------------
# limits_sg13g2.toml    specification part for the crossing tests
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
params  = {vout = 0.4}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.2
temp    = 27
params  = {vout = 0.4}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.2
temp    = 27
params  = {vout = 0.4}

[[corner]]
name    = "res_bcs"
process = "tt"
res     = "bcs"
vdd     = 1.2
temp    = 27
params  = {vout = 0.4}

[[corner]]
name    = "res_wcs"
process = "tt"
res     = "wcs"
vdd     = 1.2
temp    = 27
params  = {vout = 0.4}

[[spec]]
name    = "iout_trimmed"
figure  = "trim.iout_trimmed_ua"
min     = 0.98
max     = 1.02
unit    = "uA"
corners = ["tt"]
reason  = "typical corner only"

[[spec]]
name   = "tc_box"
figure = "tc.tc_box_ppm"
max    = 400
unit   = "ppm/C"

[[spec]]
name   = "trim_reach_low"
figure = "trim.reach_low_pct"
max    = -20
unit   = "%"

[[spec]]
name   = "trim_reach_high"
figure = "trim.reach_high_pct"
min    = 20
unit   = "%"

[[spec]]
name   = "trim_step"
figure = "trim.step_max_pct"
max    = 2
unit   = "%"

[[spec]]
name   = "idd"
figure = "supply.idd_max_ua"
max    = 5
unit   = "uA"
at     = {temp = [0, 100]}

[[spec]]
name    = "untrimmed"
figure  = "trim.iout_untrimmed_ua"
unit    = "uA"
stretch = true
