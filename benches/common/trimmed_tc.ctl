* trimmed_tc.ctl    box temperature coefficient after one-point trim
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. The part is calibrated at the
* deck's temperature (27 C) from its output at the nominal code, then swept
* from 0 C to 100 C at the code that it was given. Reads the law file and the
* vector supply. Sets tc_box_ppm, iout_27_ua, iout_min_ua and iout_max_ua in
* the constants plot, beside the outputs of calibrate.ctl.

* outputs in the constants plot
set tc_plot = $curplot
setplot const
let tc_box_ppm  = 0
let iout_27_ua  = 0
let iout_min_ua = 0
let iout_max_ua = 0
setplot $tc_plot

* untrimmed output
let code = trim_nominal
.include set_code.ctl
op
let trim_measured_ua = i(vout) * 1e6

* calibration
.include calibrate.ctl

* trimmed output
let code = trim_code
.include set_code.ctl
op
let iout_27_ua = i(vout) * 1e6

* temperature sweep
dc temp 0 100 10
let iout_ua     = i(vout) * 1e6
let iout_min_ua = vecmin(iout_ua)
let iout_max_ua = vecmax(iout_ua)
let tc_box_ppm  = (iout_max_ua - iout_min_ua) / (iout_27_ua * 100) * 1e6
