* sweep_codes.ctl    output and supply current at every trim code
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block. One operating point per code at
* the supply that the vector supply holds. Sets iout_codes_ua and
* idd_codes_ua, 32 values each, and the largest supply current idd_max_ua at
* idd_worst_code, the lower code on a tie, in the constants plot.

* outputs in the constants plot
* The loop counter is kept there as well. Made in an analysis plot, it would
* be lost at the first op whenever the bench ran an analysis before these lines.
set sweep_plot = $curplot
setplot const
let iout_codes_ua  = vector(32)
let idd_codes_ua   = vector(32)
let idd_max_ua     = 0
let idd_worst_code = 0
let sweep_code     = 0
setplot $sweep_plot

* one operating point per code
* Code 0 always sets the maximum, so a supply current that is nowhere positive
* is printed as it is, not as zero.
while sweep_code < 32
  let code = sweep_code
.include set_code.ctl
  op
  let iout_codes_ua[sweep_code] = i(vout) * 1e6
  let idd_codes_ua[sweep_code]  = -i(vdd) * 1e6
  if sweep_code = 0 | idd_codes_ua[sweep_code] > idd_max_ua
    let idd_max_ua     = idd_codes_ua[sweep_code]
    let idd_worst_code = sweep_code
  end
  let sweep_code = sweep_code + 1
end
