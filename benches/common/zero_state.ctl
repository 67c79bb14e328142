* zero_state.ctl    start of a restart transient at the zero-current state
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block, run in the plot of a transient
* whose initial solution held the labelled core nets by .ic. A singular
* initial solution can drop the .ic line with no error, and the bench would
* then time a part that was never off, so such a run is voided.

let zero_vdd = v(vdd)[0]
if v(x1.bma)[0] < 0.99 * zero_vdd | v(x1.bmb)[0] > 0.01 * zero_vdd | v(x1.su)[0] > 0.01 * zero_vdd
  echo "Error: zero_state.ctl: the transient does not start from the zero-current state"
  quit 1
end
