* sweep_output.ctl    one output of the mirror bank over its compliance range
* ------------------------------------------------------------------------------
* Control lines for the mirror bank's dc bench. The source named by the
* variable sweep_source holds the output. It is stepped from sweep_lo to
* sweep_hi in sweep_steps equal steps, and returned to sweep_rest afterwards.
* sweep_sign is 1 for an output that sources current into its node and -1 for
* one that sinks it, and sweep_ideal_ua is the output that the ratio asks for.
* Sets sweep_err_min_pct, sweep_err_max_pct and sweep_rout_min_mohm in the
* constants plot.

* range check
* A range given backwards or a step count that is no whole number voids the
* run, because the loop below would otherwise measure nothing.
if sweep_lo >= sweep_hi | sweep_steps < 1 | sweep_steps <> floor(sweep_steps)
  echo "Error: sweep_output.ctl: $sweep_source from $&sweep_lo to $&sweep_hi in $&sweep_steps steps is no range"
  quit 1
end
if sweep_ideal_ua <= 0 | abs(sweep_sign) <> 1
  echo "Error: sweep_output.ctl: $sweep_source has ideal output $&sweep_ideal_ua uA and sign $&sweep_sign"
  quit 1
end

* results in the constants plot
set sweep_plot = $curplot
setplot const
let sweep_err_min_pct   = 0
let sweep_err_max_pct   = 0
let sweep_rout_min_mohm = 0
let sweep_point         = 0
let sweep_err           = 0
let sweep_rout          = 0
setplot $sweep_plot

* one operating point and one small-signal point per step
* The output resistance is the inverse of the 1 Hz conductance that the
* source sees, taken at the point itself. A difference quotient of the DC
* sweep would be one-sided at the range ends, where the least value lies.
alter $sweep_source acmag = 1
while sweep_point <= sweep_steps
  alter $sweep_source dc = sweep_lo + (sweep_hi - sweep_lo) * sweep_point / sweep_steps
  op
  let sweep_err = (sweep_sign * i($sweep_source) * 1e6 / sweep_ideal_ua - 1) * 100
  ac lin 1 1 1
  let sweep_rout = -1e-6 / real(i($sweep_source))
  if sweep_point = 0 | sweep_err < sweep_err_min_pct
    let sweep_err_min_pct = sweep_err
  end
  if sweep_point = 0 | sweep_err > sweep_err_max_pct
    let sweep_err_max_pct = sweep_err
  end
  if sweep_point = 0 | sweep_rout < sweep_rout_min_mohm
    let sweep_rout_min_mohm = sweep_rout
  end
  let sweep_point = sweep_point + 1
end
alter $sweep_source acmag = 0
alter $sweep_source dc = sweep_rest
