* outage.sp    meerkat_iref start-up after a short supply outage
* ------------------------------------------------------------------------------
* The part starts in its on state at the nominal code. The supply falls from
* vdd to 0 V in 1 us, stays at 0 V for outage and ramps back to vdd in 1 us.
* t90 is timed from the start of the ramp back against an operating point at
* vdd that starts near the on state, by the rule of the startup bench.

X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref

.param edge = 1u
.csparam back = {2 * edge + outage}

Vdd  vdd  0  dc {vdd}  pwl(0 {vdd} {edge} {vdd} {2 * edge} 0 {2 * edge + outage} 0 {3 * edge + outage} {vdd})
Vss  vss  0  0

* output load
* The output source follows the supply down and up, and holds vout above it,
* as in the startup bench.
Vout iout 0  dc {vout} pwl(0 {vout} {edge * (2 - vout / vdd)} {vout} {2 * edge} 0 {2 * edge + outage} 0
+ {(2 + vout / vdd) * edge + outage} {vout})

* trim bits
* set_code.ctl sets each Vt source to the supply or to zero, and the Bt
* sources follow the supply with those bits, as register outputs would.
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
* tolerances as in the startup bench
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl

* outputs in the constants plot
set outage_plot = $curplot
setplot const
let on_ua      = 0
let t90_window = 200e-6
let t90_start  = back
let t_stop     = back + t90_window
setplot $outage_plot

* on state
let supply = @vdd[dc]
let code = trim_nominal
.include $ROOT/benches/common/set_code.ctl
op
let on_ua = i(vout) * 1e6

* outage
tran 50n $&t_stop 0 100n
let output_ua = i(vout) * 1e6

* The transient must leave its on state at the fall, or the outage would
* restart a part that was never on.
if output_ua[0] < 0.9 * on_ua | on_ua < 0.5
  echo "Error: outage.sp: the transient does not start from the on state"
  quit 1
end
.include $ROOT/benches/common/t90.ctl

* core nodes at the start of the ramp back, and the waveform for the datasheet
meas tran bmb_back_v find v(x1.bmb) at=$&back
meas tran d2_back_v find v(x1.d2) at=$&back
meas tran su_back_v find v(x1.su) at=$&back
wrdata outage_wave.txt output_ua v(vdd)

echo "t90_outage_us = $&t90_us"
set numdgt=9
print on_ua
echo "settled = $&t90_settled"
.endc

.end
