* t90.ctl    settling time of a start-up transient
* ------------------------------------------------------------------------------
* Control lines for a bench's .control block, run in the plot of a transient
* that starts at time 0. Reads the vector output_ua of that plot and, from the
* constants plot, on_ua (the on-state output of an operating point),
* t90_start and t90_window (seconds). Sets t90_us in the constants plot: the
* time from t90_start to the last entry of output_ua into +-10% of on_ua that
* holds to the end of the window, which runs from t90_start. Samples before
* t90_start are ignored. The window length is given instead when the output
* ends outside that band or on_ua is below 0.5 uA, where the operating point
* may be the off state.

* outputs in the constants plot
set t90_plot = $curplot
setplot const
let t90_us = t90_window * 1e6
let t90_settled = 0
setplot $t90_plot

* window check
let t90_count = length(time)
let t90_end = t90_start + t90_window
if time[t90_count - 1] < t90_end * (1 - 1e-9) | time[0] > 0 | t90_start < 0
  echo "Error: t90.ctl: the transient does not span 0 to the end of the window"
  quit 1
end

* last sample outside the band
let t90_band = 0.1 * abs(on_ua)
let t90_outside = (abs(output_ua - on_ua) gt t90_band) * (time ge t90_start)
let t90_index = vector(t90_count)
let t90_last = vecmax(t90_outside * t90_index)

* entry time, found on the band edge between the last sample outside and the
* next, or t90_start for an output that never leaves the band
if on_ua ge 0.5 & t90_outside[t90_count - 1] = 0
  let t90_entry = t90_start
  if t90_outside[0] = 1 | t90_last > 0
    let t90_next = t90_last + 1
    let t90_edge = on_ua - t90_band
    if output_ua[t90_last] > on_ua
      let t90_edge = on_ua + t90_band
    end
    let t90_rise = output_ua[t90_next] - output_ua[t90_last]
    let t90_entry = time[t90_next]
    if t90_rise <> 0
      let t90_entry = time[t90_last] + (t90_edge - output_ua[t90_last]) / t90_rise * (time[t90_next] - time[t90_last])
    end
  end
  let t90_us = (t90_entry - t90_start) * 1e6
  let t90_settled = 1
end
