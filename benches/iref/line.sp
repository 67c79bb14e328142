* line.sp    meerkat_iref line sensitivity after trim
* ------------------------------------------------------------------------------
* The part is calibrated at the corner's vdd from its output at the nominal
* code, then read at 90%, 100% and 110% of vdd at that code, with the trim
* bits at the same supply.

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
* Tolerances as in trim.sp, so the measurement at the nominal code matches
* the trim law.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
.include $ROOT/build/{{kit}}/iref/trim_law.ctl
let supply = @vdd[dc]
.include $ROOT/benches/common/line.ctl

echo "sensitivity_pct_per_v = $&sensitivity_pct_per_v"
echo "iout_low_ua = $&iout_low_ua"
echo "iout_mid_ua = $&iout_mid_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "trim_code = $&trim_code"
echo "trim_clamped = $&trim_clamped"
.endc

.end
