* startup.sp    meerkat_iref start-up from a supply ramp
* ------------------------------------------------------------------------------
* The supply ramps from 0 to vdd in tramp at the nominal trim code. The output
* is judged against an operating point at vdd that starts near the on state
* and is rejected below 0.5 uA, where it may be the off state.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

Vdd  vdd  0  dc {vdd}  pwl(0 0 {tramp} {vdd})
Vss  vss  0  0

* output load
* The output source follows the supply up to vout and holds there. A fixed
* vout would forward-bias the output drain junction while the supply is low.
Vout iout 0  dc {vout} pwl(0 0 {tramp * vout / vdd} {vout})

* trim bits
* set_code.ctl sets each Vt source to the supply or to zero, and the Bt
* sources follow the ramping supply with those bits, as register outputs would.
Vt4  b4   0  0
Vt3  b3   0  0
Vt2  b2   0  0
Vt1  b1   0  0
Vt0  b0   0  0
Bt4  t4   0  v = v(vdd) * v(b4) / {vdd}
Bt3  t3   0  v = v(vdd) * v(b3) / {vdd}
Bt2  t2   0  v = v(vdd) * v(b2) / {vdd}
Bt1  t1   0  v = v(vdd) * v(b1) / {vdd}
Bt0  t0   0  v = v(vdd) * v(b0) / {vdd}

{{nodeset}}
* The part leaves a near-zero state after the ramp at a time that the default
* tolerances move by over 10%, so they are tightened.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl

* outputs in the constants plot
set startup_plot = $curplot
setplot const
let on_ua      = 0
let t90_window = 200e-6
let t90_start  = 0
setplot $startup_plot

* on state
let supply = @vdd[dc]
let code = trim_nominal
.include $ROOT/benches/common/set_code.ctl
op
let on_ua = i(vout) * 1e6

* ramp
tran 50n 200u 0 100n
let output_ua = i(vout) * 1e6
.include $ROOT/benches/common/t90.ctl

* start-up node peak and waveform for the datasheet
let su_peak_v = vecmax(v(x1.su))
wrdata startup_wave.txt output_ua v(vdd)

echo "t90_ramp_us = $&t90_us"
* on_ua goes out with nine digits, since a slow entry into the band turns its
* sixth digit into a visible part of t90
set numdgt=9
print on_ua
echo "settled = $&t90_settled"
echo "su_peak_v = $&su_peak_v"
.endc

.end
