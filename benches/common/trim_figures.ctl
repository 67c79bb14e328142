* trim_figures.ctl    trim reach, step and one-point calibration
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block, the same arithmetic as
* meerkat_bias.trim.trim_figures followed by calibrate.ctl. Reads
* iout_codes_ua of sweep_codes.ctl and the law file. Sets
* iout_untrimmed_ua, iout_trimmed_ua, reach_low_pct, reach_high_pct and
* step_max_pct in the constants plot, beside the outputs of calibrate.ctl.

* inputs
* An Error: line and the exit status void the run. Out-of-range indices only warn
* in ngspice, so a short sweep has to be caught here.
let figures_length = length(iout_codes_ua)
if figures_length <> 32
  echo "Error: trim_figures.ctl: iout_codes_ua holds $&figures_length values, not 32"
  quit 1
end
let figures_least = vecmin(iout_codes_ua)
if figures_least <= 0
  echo "Error: trim_figures.ctl: the least of iout_codes_ua is $&figures_least, not above zero"
  quit 1
end

* outputs in the constants plot
set figures_plot = $curplot
setplot const
let iout_untrimmed_ua = iout_codes_ua[trim_nominal]
let iout_trimmed_ua   = 0
let reach_low_pct     = (vecmin(iout_codes_ua) / iout_untrimmed_ua - 1) * 100
let reach_high_pct    = (vecmax(iout_codes_ua) / iout_untrimmed_ua - 1) * 100
let step_max_pct      = 0
setplot $figures_plot

* largest step between adjacent codes, against the lower output
let step_index = 0
while step_index < 31
  let step_low  = iout_codes_ua[step_index]
  let step_high = iout_codes_ua[step_index + 1]
  let step_base = step_low
  if step_high < step_low
    let step_base = step_high
  end
  let step_pct = abs(step_high - step_low) / step_base * 100
  if step_pct > step_max_pct
    let step_max_pct = step_pct
  end
  let step_index = step_index + 1
end

* calibration from the output at the nominal code
let trim_measured_ua = iout_untrimmed_ua
.include calibrate.ctl
let iout_trimmed_ua = iout_codes_ua[trim_code]
