* tc_codes.ctl    box temperature coefficient at every trim code
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. Each code is set in turn, its
* output taken at the deck's temperature (27 C), and the part swept from 0 C
* to 100 C at that code. The box TC of a code is taken against its own output
* at 27 C, as trimmed_tc.ctl takes it at the calibrated code. Reads the law
* file and the vector supply. Sets iout_27_codes_ua, iout_min_codes_ua,
* iout_max_codes_ua and tc_codes_ppm, 32 values each, the outputs of
* calibrate.ctl from the output at trim_nominal, and tc_trimmed_ppm, the box
* TC at trim_code, in the constants plot.

* outputs in the constants plot
* The loop counter is kept there too, so that the sweeps do not lose it.
set codes_plot = $curplot
setplot const
let iout_27_codes_ua  = vector(32)
let iout_min_codes_ua = vector(32)
let iout_max_codes_ua = vector(32)
let tc_codes_ppm      = vector(32)
let tc_trimmed_ppm    = 0
let tc_code           = 0
setplot $codes_plot

* one operating point and one sweep per code
while tc_code < 32
  let code = tc_code
.include set_code.ctl
  op
  let iout_27_codes_ua[tc_code] = i(vout) * 1e6
  if iout_27_codes_ua[tc_code] <= 0
    echo "Error: tc_codes.ctl: the output at 27 C and code $&tc_code is not above zero"
    quit 1
  end

  dc temp 0 100 10
  let iout_ua = i(vout) * 1e6
  let iout_min_codes_ua[tc_code] = vecmin(iout_ua)
  let iout_max_codes_ua[tc_code] = vecmax(iout_ua)
  let tc_code = tc_code + 1
end
let tc_codes_ppm = (iout_max_codes_ua - iout_min_codes_ua) / (iout_27_codes_ua * 100) * 1e6

* calibration
let trim_measured_ua = iout_27_codes_ua[trim_nominal]
.include calibrate.ctl
let tc_trimmed_ppm = tc_codes_ppm[trim_code]
