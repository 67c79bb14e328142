* noise.ctl    output current noise at the trimmed code
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. The part is calibrated at the
* nominal supply, then held at its code for ngspice noise analyses of
* v(sense), which the bench's H source makes equal to i(vout) through 1 ohm.
* Vdd is the input source of the noise command, so it needs an AC value.
* Reads the law file and the vector supply. Sets in_rms_pa (0.5 to 500 Hz),
* spot_1hz_pa and spot_100hz_pa (pA/sqrt(Hz)) and noise_iout_ua in the
* constants plot, beside the outputs of calibrate.ctl. The plot of the
* integrated noise is left current, with ngspice's own list of contributions
* in A^2.

* outputs in the constants plot
* The noise powers start at zero, so a noise analysis that makes no plot
* leaves them there and fails the checks below.
set noise_plot = $curplot
setplot const
let in_rms_pa        = 0
let spot_1hz_pa      = 0
let spot_100hz_pa    = 0
let noise_iout_ua    = 0
let noise_power      = 0
let noise_spot_power = vector(2) * 0
let noise_spot_hz    = vector(2) * 0
let noise_listed     = 0
setplot $noise_plot

* untrimmed output and calibration
let code = trim_nominal
.include set_code.ctl
op
let trim_measured_ua = i(vout) * 1e6
.include calibrate.ctl

* trimmed output
let code = trim_code
.include set_code.ctl
op
let noise_iout_ua = i(vout) * 1e6

* noise powers
* With sqrnoise set, ngspice gives powers (A^2/Hz and A^2) and keeps the sign
* of each contribution. Without it, a negative one reads as nan.
set sqrnoise

* spot noise, one frequency per run, so no value is interpolated
* A run that makes no plot would leave the previous one current, so the
* frequency of each is kept and checked.
noise v(sense) vdd dec 1 1 1
let noise_spot_power[0] = onoise_spectrum
let noise_spot_hz[0]    = frequency
noise v(sense) vdd dec 1 100 100
let noise_spot_power[1] = onoise_spectrum
let noise_spot_hz[1]    = frequency

* integrated noise, with the per-device list at every point
noise v(sense) vdd dec 20 0.5 500 1
let noise_power = onoise_total
unset sqrnoise

* integrated and spot powers positive and finite
* A value times 0 is 0 only when it is finite, and every comparison with nan
* but <> is false.
if noise_power <= 0 | noise_power * 0 <> 0
  echo "Error: noise.ctl: the integrated noise power is $&noise_power A^2, not a positive finite number"
  quit 1
end
if noise_spot_hz[0] <> 1 | noise_spot_hz[1] <> 100
  echo "Error: noise.ctl: the spot noise runs gave $&noise_spot_hz Hz, not 1 and 100 Hz"
  quit 1
end
if noise_spot_power[0] <= 0 | noise_spot_power[0] * 0 <> 0 | noise_spot_power[1] <= 0 | noise_spot_power[1] * 0 <> 0
  echo "Error: noise.ctl: the spot noise powers are $&noise_spot_power A^2/Hz, not positive finite numbers"
  quit 1
end

* contribution list
* The wildcard all applies floor() to each vector of the integrated plot, and
* if is true when any result is not zero. Every value there is a noise power
* far below 1 (A^2 or V^2), so floor() is 0 for each, -1 for a negative one
* and nan for one that is not a number. pos(all) must hold for the positive
* total first, because if is false when it cannot evaluate the wildcard.
if pos(all)
  let noise_listed = 1
end
if noise_listed = 0
  echo "Error: noise.ctl: the contribution list of the noise plot cannot be read"
  quit 1
end
if floor(all)
  echo "Error: noise.ctl: a contribution of the noise plot is negative or not a number"
  quit 1
end

* figures
let in_rms_pa     = sqrt(noise_power) * 1e12
let spot_1hz_pa   = sqrt(noise_spot_power[0]) * 1e12
let spot_100hz_pa = sqrt(noise_spot_power[1]) * 1e12
