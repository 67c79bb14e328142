* joined_startup.sp    meerkat_iref and meerkat_mirrors start-up from a supply ramp
* ------------------------------------------------------------------------------
* The supply ramps from 0 to vdd in tramp at the nominal trim code, with the
* reference's output into the bank's input. The tail current is judged
* against an operating point at vdd that starts near the on state, by the
* t90 rule of the reference's start-up rows.

X1 vdd vss iin t4 t3 t2 t1 t0 meerkat_iref
X2 vdd vss iin tail load_a load_b meerkat_mirrors

Vdd  vdd  0  dc {vdd}  pwl(0 0 {tramp} {vdd})
Vss  vss  0  0

* output loads
* Each output source follows the supply up to mid compliance and holds there,
* so no output junction is forward-biased while the supply is low.
Vtail tail   0 dc {(vtail_lo + vtail_hi) / 2} pwl(0 0 {tramp * (vtail_lo + vtail_hi) / 2 / vdd} {(vtail_lo + vtail_hi) / 2})
Vla   load_a 0 dc {(vload_lo + vload_hi) / 2} pwl(0 0 {tramp * (vload_lo + vload_hi) / 2 / vdd} {(vload_lo + vload_hi) / 2})
Vlb   load_b 0 dc {(vload_lo + vload_hi) / 2} pwl(0 0 {tramp * (vload_lo + vload_hi) / 2 / vdd} {(vload_lo + vload_hi) / 2})

* trim bits, following the supply as register outputs would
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
* tolerances as in the reference's start-up bench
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
let on_ua = i(vtail) * 1e6

* ramp
tran 50n 200u 0 100n
let output_ua = i(vtail) * 1e6
.include $ROOT/benches/common/t90.ctl

echo "t90_ramp_us = $&t90_us"
* on_ua goes out with nine digits, since a slow entry into the band turns its
* sixth digit into a visible part of t90
set numdgt=9
print on_ua
echo "settled = $&t90_settled"
.endc

.end
