* restart.sp    meerkat_iref start-up from the zero-current state
* ------------------------------------------------------------------------------
* The supply is at vdd from the start and every labelled core net is held at
* its zero-current value by .ic for the initial solution. The output is judged
* against an operating point that starts near the on state and is rejected
* below 0.5 uA, where it may be the off state.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

Vdd  vdd  0  {vdd}
Vss  vss  0  0
Vout iout 0  {vout}
Vt4  t4   0  0
Vt3  t3   0  0
Vt2  t2   0  0
Vt1  t1   0  0
Vt0  t0   0  0

{{nodeset}}
{{offstate}}
* The part leaves a near-zero state after the ramp at a time that the default
* tolerances move by over 10%, so they are tightened.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl

* outputs in the constants plot
set restart_plot = $curplot
setplot const
let on_ua      = 0
let t90_window = 200e-6
let t90_start  = 0
setplot $restart_plot

* on state
* An operating point ignores the .ic line and starts from the .nodeset line.
let supply = @vdd[dc]
let code = trim_nominal
.include $ROOT/benches/common/set_code.ctl
op
let on_ua = i(vout) * 1e6

* restart
tran 50n 200u 0 100n
let output_ua = i(vout) * 1e6

.include $ROOT/benches/common/zero_state.ctl
.include $ROOT/benches/common/t90.ctl

* start-up node peak and waveform for the datasheet
let su_peak_v = vecmax(v(x1.su))
wrdata restart_wave.txt output_ua v(vdd)

echo "t90_zero_us = $&t90_us"
* on_ua goes out with nine digits, since a slow entry into the band turns its
* sixth digit into a visible part of t90
set numdgt=9
print on_ua
echo "settled = $&t90_settled"
echo "su_peak_v = $&su_peak_v"
.endc

.end
