* calibrate.ctl    one-point trim calibration for the benches
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block, the same arithmetic as
* meerkat_bias.trim.calibrate. The law file of meerkat_bias.trim include must
* be read first, and trim_measured_ua must hold the output at trim_nominal.
* Sets trim_code, trim_clamped and trim_predicted_ua.

* outputs in the constants plot
* Vectors made after an analysis are lost at the next one, so the outputs are
* made in the constants plot, which every later plot can see.
set trim_plot = $curplot
setplot const
let trim_code         = 0
let trim_clamped      = 0
let trim_predicted_ua = 0
setplot $trim_plot

* inputs
* An Error: line voids the run in signoff and in meerkat_bias.spice, and the exit
* status voids it in CACE, which reads no log.
let trim_law_length = length(trim_law)
if trim_law_length <> 32
  echo "Error: calibrate.ctl: trim_law holds $&trim_law_length values, not 32"
  quit 1
end
if trim_measured_ua <= 0
  echo "Error: calibrate.ctl: trim_measured_ua = $&trim_measured_ua is not above zero"
  quit 1
end

* nearest prediction, lower code on a tie
let trim_predictions = trim_measured_ua * trim_law
let trim_distances   = abs(trim_predictions - trim_target_ua)
let trim_index       = 1
while trim_index < 32
  if trim_distances[trim_index] < trim_distances[trim_code]
    let trim_code = trim_index
  end
  let trim_index = trim_index + 1
end
let trim_predicted_ua = trim_predictions[trim_code]

* clamp
if trim_target_ua > trim_predictions[0] | trim_target_ua < trim_predictions[31]
  let trim_clamped = 1
end
