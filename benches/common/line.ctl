* line.ctl    output change against supply at the trimmed code
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. The part is calibrated at the
* nominal supply, then held at its code while the supply and the trim bits
* move to 90% and 110% of nominal. Reads the law file and the vector supply.
* Sets sensitivity_pct_per_v, iout_low_ua, iout_mid_ua and iout_high_ua in
* the constants plot, beside the outputs of calibrate.ctl.

* outputs in the constants plot
set line_plot = $curplot
setplot const
let line_nominal           = supply
let sensitivity_pct_per_v  = 0
let iout_low_ua            = 0
let iout_mid_ua            = 0
let iout_high_ua           = 0
setplot $line_plot

* untrimmed output and calibration
let code = trim_nominal
.include set_code.ctl
op
let trim_measured_ua = i(vout) * 1e6
.include calibrate.ctl

* trimmed output at 90%, 100% and 110% of the supply
let code = trim_code
let supply = 0.9 * line_nominal
alter Vdd dc = supply
.include set_code.ctl
op
let iout_low_ua = i(vout) * 1e6

let supply = line_nominal
alter Vdd dc = supply
.include set_code.ctl
op
let iout_mid_ua = i(vout) * 1e6

let supply = 1.1 * line_nominal
alter Vdd dc = supply
.include set_code.ctl
op
let iout_high_ua = i(vout) * 1e6

* back to the nominal supply, bits included, for the lines that follow
let supply = line_nominal
alter Vdd dc = supply
.include set_code.ctl
let sensitivity_pct_per_v = (iout_high_ua - iout_low_ua) / (iout_mid_ua * 0.2 * line_nominal) * 100
